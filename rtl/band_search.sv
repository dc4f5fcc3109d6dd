// ==============================================================================
// band_search.sv           Successive-approximation search of the ring band
// ==============================================================================

module band_search #(
    parameter int          COUNT_BITS   = 10,
    parameter int          FINE_BOUND   = 5,
    parameter logic [5:0]  DEFAULT_CODE = 6'd32
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  div_clk,
    output logic [5:0]            code,
    output logic                  div_rst,
    output logic                  done,
    output logic                  fail,
    output logic [COUNT_BITS-1:0] count
);

    localparam int SETTLE_CYCLES = 2;
    localparam int SEARCH_WINDOW = 32;
    localparam int VERIFY_WINDOW = 64;

    // ==========================================================================
    // div_clk domain
    // ==========================================================================

    // rst_n is used here without a reset synchroniser, which would hold the
    // count for two div_clk edges that can fall inside the first window when
    // div_clk is slow. Only differences of the count are used, so a release
    // close to a div_clk edge can only shift its starting value.
    logic [COUNT_BITS-1:0] edge_binary;
    logic [COUNT_BITS-1:0] edge_gray;
    logic [COUNT_BITS-1:0] edge_next;

    assign edge_next = edge_binary + 1'b1;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_binary <= '0;
            edge_gray   <= '0;
        end else begin
            edge_binary <= edge_next;
            edge_gray   <= edge_next ^ (edge_next >> 1);
        end
    end

    // ==========================================================================
    // Synchronisers into ref_clk
    // ==========================================================================

    // The window opens with the divider restart on a rising edge of ref_clk.
    // Its start value is taken on the following falling edge, when the old
    // divider has stopped and the restarted one has not yet produced an edge
    // (true for any div_clk below twice ref_clk). Its end value is taken on
    // the rising edge exactly one window after the restart. A divider edge
    // that lands on that edge reads as either count through the Gray code,
    // which can only change the decision for a ring within one of its own
    // periods of the target.
    logic [COUNT_BITS-1:0] fall_sample;
    logic [COUNT_BITS-1:0] fall_sync;
    logic [COUNT_BITS-1:0] rise_sample;
    logic [COUNT_BITS-1:0] rise_sync;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) fall_sample <= '0;
        else        fall_sample <= edge_gray;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_sync   <= '0;
            rise_sample <= '0;
            rise_sync   <= '0;
        end else begin
            fall_sync   <= fall_sample;
            rise_sample <= edge_gray;
            rise_sync   <= rise_sample;
        end
    end

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        gray_to_binary = binary;
    endfunction

    // ==========================================================================
    // Search sequencer
    // ==========================================================================

    typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, FINISHED} state_t;

    state_t                state;
    logic                  verify;
    logic [2:0]            bit_index;
    logic [6:0]            timer;
    logic [COUNT_BITS-1:0] start_count;
    logic [COUNT_BITS-1:0] window_count;
    logic [6:0]            window_length;
    logic                  too_fast;
    logic [5:0]            decided_code;
    logic [COUNT_BITS-1:0] distance;

    assign window_count  = gray_to_binary(rise_sync) - start_count;
    assign window_length = verify ? 7'(VERIFY_WINDOW) : 7'(SEARCH_WINDOW);
    assign too_fast      = window_count >= COUNT_BITS'(SEARCH_WINDOW);
    assign distance      = window_count >= COUNT_BITS'(VERIFY_WINDOW)
                         ? window_count - COUNT_BITS'(VERIFY_WINDOW)
                         : COUNT_BITS'(VERIFY_WINDOW) - window_count;

    always_comb begin
        decided_code = code;
        if (too_fast)
            decided_code[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            decided_code[bit_index - 3'd1] = 1'b1;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            verify      <= 1'b0;
            bit_index   <= 3'd5;
            timer       <= '0;
            start_count <= '0;
            code        <= DEFAULT_CODE;
            div_rst     <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            count       <= '0;
        end else begin
            case (state)

                IDLE: begin
                    if (start) begin
                        state     <= SETTLE;
                        verify    <= 1'b0;
                        bit_index <= 3'd5;
                        timer     <= '0;
                        code      <= 6'b100000;
                        done      <= 1'b0;
                        fail      <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (timer == 7'(SETTLE_CYCLES - 1)) begin
                        state   <= WINDOW;
                        timer   <= '0;
                        div_rst <= 1'b1;
                    end else begin
                        timer <= timer + 7'd1;
                    end
                end

                // The synchronisers add two cycles, so the start value is
                // read two cycles after the restart and the end value two
                // cycles after the window closes.
                WINDOW: begin
                    timer   <= timer + 7'd1;
                    div_rst <= 1'b0;
                    if (timer == 7'd1)
                        start_count <= gray_to_binary(fall_sync);
                    if (timer == window_length + 7'd1) begin
                        count <= window_count;
                        timer <= '0;
                        if (verify) begin
                            state <= FINISHED;
                            done  <= 1'b1;
                            fail  <= (code == 6'd0 || code == 6'd63) &&
                                     distance > COUNT_BITS'(FINE_BOUND);
                        end else begin
                            state <= SETTLE;
                            code  <= decided_code;
                            if (bit_index == 3'd0)
                                verify <= 1'b1;
                            else
                                bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                FINISHED: begin
                    if (!start)
                        state <= IDLE;
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
