// ==============================================================================
// calring_ctrl.sv          Sequencer, band search, lock detector and registers
// ==============================================================================

module calring_ctrl (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        wide,

    output logic        core_en,
    output logic [5:0]  dac_code,
    output logic [5:0]  div_n,
    output logic        div_rst,
    output logic [1:0]  post_sel,
    output logic        int_preset,
    output logic        pump_en,
    output logic        out_en,
    output logic        lock
);

    // ==========================================================================
    // Constants
    // ==========================================================================

    localparam int          EDGE_BITS      = 8;
    localparam int          COUNT_BITS     = 8;
    localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;

    localparam logic [5:0]  DEFAULT_CODE   = 6'd32;
    localparam int          BIAS_CYCLES    = 25;
    // A step from code 0 to 32 kicks the DAC's gate line by 6 to 10 mV, which
    // decays with the bypass on in about 5 cycles at ss, 125 C. Six cycles
    // before each window keep the extracted ico's mean over it within 0.2 of
    // a band step of the settled band (0.29 after four cycles there).
    localparam int          SETTLE_CYCLES  = 6;
    localparam int          SEARCH_WINDOW  = 32;
    localparam int          VERIFY_WINDOW  = 64;
    localparam int          LOCK_WINDOW    = 16;
    localparam int          EXACT_WINDOWS  = 4;
    localparam int          NARROW_CYCLES  = 64;
    localparam int          WIDE_CYCLES    = 4;
    localparam int          TRACK_TIMEOUT  = 1024;
    localparam int          EMPTY_READS    = 8;

    // The fine range of code 63 is about +-9 % and its drift over temperature
    // and supply is about 4 %, so a target that code 63 reaches only more than
    // 3.1 % above its centre (a verify count under 62 of 64) leaves too little
    // of the range for drift and is refused. With 4 % kept for drift that
    // spends at most 7.2 % of a fine range measured at 8.47 % or more.
    localparam logic [COUNT_BITS-1:0] TOP_COUNT_MIN = 8'd62;

    localparam logic [31:0] ID_VALUE       = 32'h43414C31;
    localparam logic [5:0]  DIVN_MIN       = 6'd16;
    localparam logic [5:0]  DIVN_RESET     = 6'd32;

    localparam logic [5:0]  ADDR_CTRL      = 6'h00;
    localparam logic [5:0]  ADDR_DIVN      = 6'h04;
    localparam logic [5:0]  ADDR_STATUS    = 6'h08;
    localparam logic [5:0]  ADDR_BAND      = 6'h0C;
    localparam logic [5:0]  ADDR_COUNT     = 6'h10;
    localparam logic [5:0]  ADDR_ID        = 6'h14;
    localparam logic [5:0]  ADDR_VCOUNT    = 6'h18;

    function automatic logic [EDGE_BITS-1:0] gray_to_binary(input logic [EDGE_BITS-1:0] gray);
        logic [EDGE_BITS-1:0] binary;
        binary[EDGE_BITS-1] = gray[EDGE_BITS-1];
        for (int i = EDGE_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    // ==========================================================================
    // Signals between domains
    // ==========================================================================

    logic [1:0]            request_gray;
    logic [1:0]            ack_gray;
    logic                  ctrl_enable;
    logic                  ref_lock;
    logic                  ref_out_en;
    logic                  ref_cal_done;
    logic                  ref_cal_fail;
    logic                  report_toggle;
    logic [5:0]            report_band;
    logic [COUNT_BITS-1:0] report_count;
    logic                  verify_toggle;
    logic [COUNT_BITS-1:0] verify_count;
    logic                  ref_seen;
    logic                  seen_clear;
    logic                  ref_lost;
    logic [EDGE_BITS-1:0]  edge_gray;
    logic                  busy;

    // ==========================================================================
    // div_clk domain
    // ==========================================================================

    // Edge counter and loss-of-reference reads are reset by presetn alone and
    // keep running through loss of reference. presetn also clears CTRL.enable,
    // so the ring is stopped whenever this reset is released.
    logic [EDGE_BITS-1:0] edge_binary;
    logic [EDGE_BITS-1:0] edge_next;
    logic                 seen_meta;
    logic                 seen_sync;
    logic [3:0]           empty_reads;
    logic [3:0]           empty_next;

    assign edge_next  = edge_binary + 1'b1;
    assign empty_next = seen_sync ? 4'd0
                      : (empty_reads == 4'(EMPTY_READS)) ? empty_reads : empty_reads + 4'd1;

    always_ff @(posedge div_clk or negedge presetn) begin
        if (!presetn) begin
            edge_binary <= '0;
            edge_gray   <= '0;
            seen_meta   <= 1'b0;
            seen_sync   <= 1'b0;
            seen_clear  <= 1'b1;
            empty_reads <= '0;
            ref_lost    <= 1'b0;
        end else begin
            edge_binary <= edge_next;
            edge_gray   <= edge_next ^ (edge_next >> 1);
            seen_meta   <= ref_seen;
            seen_sync   <= seen_meta;
            seen_clear  <= seen_meta & ~seen_sync;
            empty_reads <= empty_next;
            ref_lost    <= empty_next == 4'(EMPTY_READS);
        end
    end

    // Reference activity flag, set by every ref_clk edge and cleared for one
    // div_clk cycle after each read that found it. It is kept out of the
    // ref_clk domain's reset so that a returning reference is always seen.
    always_ff @(posedge ref_clk or posedge seen_clear) begin
        if (seen_clear) ref_seen <= 1'b0;
        else            ref_seen <= 1'b1;
    end

    // ==========================================================================
    // ref_clk resets
    // ==========================================================================

    logic       ref_reset_source_n;
    logic [1:0] ref_reset_chain;
    logic       ref_rst_n;
    logic [1:0] ref_por_chain;
    logic       ref_por_n;

    assign ref_reset_source_n = presetn & ~ref_lost;

    always_ff @(posedge ref_clk or negedge ref_reset_source_n) begin
        if (!ref_reset_source_n) ref_reset_chain <= '0;
        else                     ref_reset_chain <= {ref_reset_chain[0], 1'b1};
    end

    always_ff @(posedge ref_clk or negedge presetn) begin
        if (!presetn) ref_por_chain <= '0;
        else          ref_por_chain <= {ref_por_chain[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_chain[1];
    assign ref_por_n = ref_por_chain[1];

    // ==========================================================================
    // Synchronisers into ref_clk
    // ==========================================================================

    logic [1:0]           request_meta;
    logic [1:0]           request_sync;
    logic [1:0]           enable_chain;
    logic                 enable_sync;
    logic [1:0]           wide_chain;
    logic                 wide_sync;
    logic [EDGE_BITS-1:0] fall_sample;
    logic [EDGE_BITS-1:0] fall_sync;
    logic [EDGE_BITS-1:0] rise_sample;
    logic [EDGE_BITS-1:0] rise_sync;

    always_ff @(posedge ref_clk or negedge ref_por_n) begin
        if (!ref_por_n) begin
            request_meta <= '0;
            request_sync <= '0;
            enable_chain <= '0;
        end else begin
            request_meta <= request_gray;
            request_sync <= request_meta;
            enable_chain <= {enable_chain[0], ctrl_enable};
        end
    end

    assign enable_sync = enable_chain[1];

    // Window start values are taken on the falling edge after the divider
    // restart, when the old divider has stopped and the restarted one has not
    // yet produced an edge (true for any div_clk below twice ref_clk). Lock
    // windows are read on the falling edge too, half a period away from the
    // divider edges of a locked loop, so that they never read a count that is
    // changing.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) fall_sample <= '0;
        else            fall_sample <= edge_gray;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            fall_sync   <= '0;
            rise_sample <= '0;
            rise_sync   <= '0;
            wide_chain  <= '0;
        end else begin
            fall_sync   <= fall_sample;
            rise_sample <= edge_gray;
            rise_sync   <= rise_sample;
            wide_chain  <= {wide_chain[0], wide};
        end
    end

    assign wide_sync = wide_chain[1];

    // ==========================================================================
    // Window counter
    // ==========================================================================

    // Counts are summed one reference cycle at a time and saturate, so that a
    // long window at a slow reference never wraps to a small count, which
    // would read as too slow and drive the search the wrong way.
    typedef enum logic [2:0] {OFF, BIAS, SEARCH, VERIFY, TRACK, LOCKED, FAIL} state_t;
    typedef enum logic [1:0] {SETTLE, RESTART, OPEN, COUNT} phase_t;

    state_t                state;
    phase_t                phase;
    logic [10:0]           timer;
    logic [EDGE_BITS-1:0]  previous;
    logic [EDGE_BITS-1:0]  sample_binary;
    logic [EDGE_BITS-1:0]  delta;
    logic [COUNT_BITS:0]   sum;
    logic [COUNT_BITS-1:0] window_sum;
    logic [COUNT_BITS-1:0] window_count;
    logic                  tracking;

    assign tracking      = state == TRACK || state == LOCKED;
    assign sample_binary = tracking ? gray_to_binary(fall_sync) : gray_to_binary(rise_sync);
    assign delta         = sample_binary - previous;
    assign sum           = {1'b0, window_sum} + (COUNT_BITS+1)'(delta);
    assign window_count  = sum[COUNT_BITS] ? COUNT_FULL : sum[COUNT_BITS-1:0];

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    logic [2:0]            bit_index;
    logic [5:0]            code;
    logic [5:0]            decided_code;
    logic                  too_fast;
    logic                  verify_refused;
    logic [6:0]            window_length;
    logic [4:0]            lock_cycle;
    logic [2:0]            exact_run;
    logic [6:0]            narrow_run;
    logic [2:0]            wide_run;
    logic                  lock_window_end;
    logic                  exact;
    logic                  request_pending;
    logic [1:0]            ack_next;

    assign request_pending = request_sync != ack_next;
    assign window_length   = state == VERIFY ? 7'(VERIFY_WINDOW) : 7'(SEARCH_WINDOW);
    assign too_fast        = window_count >= COUNT_BITS'(SEARCH_WINDOW);
    assign lock_window_end = tracking && phase == COUNT && lock_cycle == 5'(LOCK_WINDOW);
    assign exact           = window_count == COUNT_BITS'(LOCK_WINDOW);

    // Only the pinned end codes can miss the target. Code 63 is refused when
    // it falls short by more than its drift-safe share of the fine range.
    // Code 0 has about +-60 % of fine range, so it is refused only when its
    // count saturates.
    assign verify_refused  = (code == 6'd63 && window_count < TOP_COUNT_MIN) ||
                             (code == 6'd0  && window_count == COUNT_FULL);

    always_comb begin
        decided_code = code;
        if (too_fast)
            decided_code[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            decided_code[bit_index - 3'd1] = 1'b1;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= OFF;
            phase        <= SETTLE;
            timer        <= '0;
            bit_index    <= 3'd5;
            code         <= DEFAULT_CODE;
            div_rst      <= 1'b0;
            previous     <= '0;
            window_sum   <= '0;
            lock_cycle   <= '0;
            exact_run    <= '0;
            narrow_run   <= '0;
            wide_run     <= '0;
            ref_lock     <= 1'b0;
            ref_out_en   <= 1'b0;
            ref_cal_done <= 1'b0;
            ref_cal_fail <= 1'b0;
            report_toggle <= 1'b0;
            report_band  <= DEFAULT_CODE;
            report_count <= '0;
        end else begin
            div_rst      <= 1'b0;

            if (!enable_sync || request_pending) begin
                state        <= OFF;
                if (enable_sync)
                    state <= BIAS;
                timer        <= '0;
                code         <= DEFAULT_CODE;
                ref_lock     <= 1'b0;
                ref_out_en   <= 1'b0;
                ref_cal_done <= 1'b0;
                ref_cal_fail <= 1'b0;
                if (state != OFF || request_pending) begin
                    report_band  <= DEFAULT_CODE;
                    report_count <= '0;
                    report_toggle <= ~report_toggle;
                end
            end else begin
                case (state)

                    OFF: begin
                        state <= BIAS;
                        timer <= '0;
                    end

                    BIAS: begin
                        timer <= timer + 11'd1;
                        if (timer == 11'(BIAS_CYCLES - 1)) begin
                            state     <= SEARCH;
                            phase     <= SETTLE;
                            timer     <= '0;
                            bit_index <= 3'd5;
                            code      <= 6'b100000;
                        end
                    end

                    SEARCH, VERIFY: begin
                        timer <= timer + 11'd1;
                        case (phase)

                            SETTLE: begin
                                if (timer == 11'(SETTLE_CYCLES - 1)) begin
                                    phase   <= RESTART;
                                    timer   <= '0;
                                    div_rst <= 1'b1;
                                end
                            end

                            // The start value of the restarted divider is in
                            // fall_sync one cycle later, the first cycle's
                            // end value the cycle after that.
                            RESTART: begin
                                if (timer == 11'd1) begin
                                    phase      <= COUNT;
                                    timer      <= '0;
                                    previous   <= gray_to_binary(fall_sync);
                                    window_sum <= '0;
                                end
                            end

                            COUNT: begin
                                previous   <= sample_binary;
                                window_sum <= window_count;
                                if (timer == 11'(window_length) - 11'd1) begin
                                    phase        <= SETTLE;
                                    timer        <= '0;
                                    report_count <= window_count;
                                    report_toggle <= ~report_toggle;
                                    if (state == VERIFY) begin
                                        report_band <= code;
                                        if (verify_refused) begin
                                            state        <= FAIL;
                                            ref_cal_fail <= 1'b1;
                                        end else begin
                                            state        <= TRACK;
                                            phase        <= RESTART;
                                            div_rst      <= 1'b1;
                                            ref_cal_done <= 1'b1;
                                            exact_run    <= '0;
                                            narrow_run   <= '0;
                                            wide_run     <= '0;
                                        end
                                    end else begin
                                        code        <= decided_code;
                                        report_band <= decided_code;
                                        if (bit_index == 3'd0)
                                            state <= VERIFY;
                                        else
                                            bit_index <= bit_index - 3'd1;
                                    end
                                end
                            end

                            default: phase <= SETTLE;

                        endcase
                    end

                    // The divider is restarted on entry, and the pumps are
                    // released on the falling edge that follows, so the next
                    // reference edge is the first one compared.
                    TRACK, LOCKED: begin
                        timer <= (timer == 11'(TRACK_TIMEOUT)) ? timer : timer + 11'd1;

                        if (wide_sync) begin
                            narrow_run <= '0;
                            wide_run   <= (wide_run == 3'(WIDE_CYCLES)) ? wide_run : wide_run + 3'd1;
                        end else begin
                            wide_run   <= '0;
                            narrow_run <= (narrow_run == 7'(NARROW_CYCLES)) ? narrow_run
                                                                             : narrow_run + 7'd1;
                        end

                        case (phase)
                            RESTART: begin
                                if (timer == 11'd1) begin
                                    phase      <= COUNT;
                                    lock_cycle <= 5'd1;
                                    previous   <= gray_to_binary(fall_sync);
                                    window_sum <= '0;
                                end
                            end
                            default: begin
                                previous   <= sample_binary;
                                window_sum <= window_count;
                                lock_cycle <= lock_cycle + 5'd1;
                                if (lock_window_end) begin
                                    lock_cycle   <= 5'd1;
                                    window_sum   <= '0;
                                    report_count <= window_count;
                                    report_toggle <= ~report_toggle;
                                    if (exact)
                                        exact_run <= (exact_run == 3'(EXACT_WINDOWS)) ? exact_run
                                                                                      : exact_run + 3'd1;
                                    else
                                        exact_run <= '0;
                                end
                            end
                        endcase

                        if (state == TRACK) begin
                            if (exact_run == 3'(EXACT_WINDOWS) && narrow_run == 7'(NARROW_CYCLES)) begin
                                state      <= LOCKED;
                                ref_lock   <= 1'b1;
                                ref_out_en <= 1'b1;
                            end else if (timer == 11'(TRACK_TIMEOUT)) begin
                                state        <= FAIL;
                                ref_cal_done <= 1'b0;
                                ref_cal_fail <= 1'b1;
                            end
                        end else if ((lock_window_end && !exact) ||
                                     (wide_sync && wide_run == 3'(WIDE_CYCLES - 1))) begin
                            state        <= SEARCH;
                            phase        <= SETTLE;
                            timer        <= '0;
                            bit_index    <= 3'd5;
                            code         <= 6'b100000;
                            ref_lock     <= 1'b0;
                            ref_out_en   <= 1'b0;
                            ref_cal_done <= 1'b0;
                            report_band  <= 6'b100000;
                            report_toggle <= ~report_toggle;
                        end
                    end

                    FAIL: ;

                    default: state <= OFF;

                endcase
            end
        end
    end

    assign dac_code = code;

    // ==========================================================================
    // Verify count
    // ==========================================================================

    // Kept on the power-on reset with a toggle of its own, because loss of
    // reference resets the report bundle and would wipe the verify result or
    // keep it, depending on the parity of report_toggle.
    logic verify_end;

    assign verify_end = enable_sync && !request_pending && state == VERIFY &&
                        phase == COUNT && timer == 11'(VERIFY_WINDOW - 1);

    always_ff @(posedge ref_clk or negedge ref_por_n) begin
        if (!ref_por_n) begin
            verify_count  <= '0;
            verify_toggle <= 1'b0;
        end else if (request_pending) begin
            verify_count  <= '0;
        end else if (verify_end) begin
            verify_count  <= window_count;
            verify_toggle <= ~verify_toggle;
        end
    end

    // Preset and pumps change on the falling edge, half a period before the
    // next reference edge is compared.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            int_preset <= 1'b1;
            pump_en    <= 1'b0;
        end else begin
            int_preset <= !tracking;
            pump_en    <= tracking;
        end
    end

    // ==========================================================================
    // Acknowledge
    // ==========================================================================

    // The acknowledge follows the cleared status by one cycle, so a status bit
    // synchronised into pclk is settled when busy is released.
    logic [1:0] ack_pending;

    assign ack_next = ack_pending;

    always_ff @(posedge ref_clk or negedge ref_por_n) begin
        if (!ref_por_n) begin
            ack_pending <= '0;
            ack_gray    <= '0;
        end else begin
            ack_pending <= request_sync;
            ack_gray    <= ack_pending;
        end
    end

    // ==========================================================================
    // Synchronisers into pclk
    // ==========================================================================

    logic [1:0] ack_meta;
    logic [1:0] ack_sync;
    logic [1:0] lock_chain;
    logic [1:0] done_chain;
    logic [1:0] fail_chain;
    logic [1:0] lost_chain;
    logic [2:0] report_chain;
    logic [2:0] verify_chain;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ack_meta     <= '0;
            ack_sync     <= '0;
            lock_chain   <= '0;
            done_chain   <= '0;
            fail_chain   <= '0;
            lost_chain   <= '0;
            report_chain <= '0;
            verify_chain <= '0;
        end else begin
            ack_meta     <= ack_gray;
            ack_sync     <= ack_meta;
            lock_chain   <= {lock_chain[0], ref_lock};
            done_chain   <= {done_chain[0], ref_cal_done};
            fail_chain   <= {fail_chain[0], ref_cal_fail};
            lost_chain   <= {lost_chain[0], ref_lost};
            report_chain <= {report_chain[1:0], report_toggle};
            verify_chain <= {verify_chain[1:0], verify_toggle};
        end
    end

    // ==========================================================================
    // Register block
    // ==========================================================================

    logic [1:0]            request_binary;
    logic [1:0]            ack_binary;
    logic [1:0]            outstanding;
    logic [1:0]            ctrl_post_sel;
    logic [5:0]            divn;
    logic                  lost_sticky;
    logic [5:0]            band_reg;
    logic [COUNT_BITS-1:0] count_reg;
    logic [COUNT_BITS-1:0] verify_reg;
    logic                  write;
    logic                  refused;
    logic                  mapped;
    logic                  accepted_request;
    logic [31:0]           status_word;

    assign ack_binary  = {ack_sync[1], ack_sync[1] ^ ack_sync[0]};
    assign outstanding = request_binary - ack_binary;
    assign busy        = request_gray != ack_sync;

    assign write   = psel && penable && pwrite;
    assign mapped  = paddr == ADDR_CTRL  || paddr == ADDR_DIVN  || paddr == ADDR_STATUS ||
                     paddr == ADDR_BAND  || paddr == ADDR_COUNT || paddr == ADDR_ID     ||
                     paddr == ADDR_VCOUNT;
    assign refused = (paddr == ADDR_DIVN && (pwdata[31:6] != '0 || pwdata[5:0] < DIVN_MIN)) ||
                     (paddr == ADDR_CTRL && pwdata[3:2] == 2'd3);
    assign accepted_request = write && !refused && (paddr == ADDR_CTRL || paddr == ADDR_DIVN);

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ctrl_enable    <= 1'b0;
            ctrl_post_sel  <= 2'd0;
            divn           <= DIVN_RESET;
            request_binary <= '0;
            request_gray   <= '0;
            lost_sticky    <= 1'b0;
            band_reg       <= DEFAULT_CODE;
            count_reg      <= '0;
            verify_reg     <= '0;
        end else begin
            if (accepted_request) begin
                if (paddr == ADDR_CTRL) begin
                    ctrl_enable   <= pwdata[0];
                    ctrl_post_sel <= pwdata[3:2];
                end else begin
                    divn <= pwdata[5:0];
                end

                // More than three requests in flight are merged into the
                // last, to avoid a request number that wraps onto the
                // acknowledge.
                if (outstanding != 2'd3) begin
                    request_binary <= request_binary + 2'd1;
                    request_gray   <= (request_binary + 2'd1) ^ ((request_binary + 2'd1) >> 1);
                end
            end

            if (lost_chain[1])
                lost_sticky <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[3])
                lost_sticky <= 1'b0;

            if (report_chain[2] != report_chain[1]) begin
                band_reg  <= report_band;
                count_reg <= report_count;
            end

            // A verify result that arrives while a request is outstanding
            // belongs to the calibration that the request replaced, and its
            // source may be clearing at that moment, so it is dropped.
            if (accepted_request)
                verify_reg <= '0;
            else if (verify_chain[2] != verify_chain[1] && !busy)
                verify_reg <= verify_count;
        end
    end

    assign status_word = {27'd0, busy, lost_sticky,
                          fail_chain[1] & ~busy, done_chain[1] & ~busy, lock_chain[1] & ~busy};

    always_comb begin
        case (paddr)
            ADDR_CTRL:   prdata = {28'd0, ctrl_post_sel, 1'b0, ctrl_enable};
            ADDR_DIVN:   prdata = {26'd0, divn};
            ADDR_STATUS: prdata = status_word;
            ADDR_BAND:   prdata = {26'd0, band_reg};
            ADDR_COUNT:  prdata = {{(32 - COUNT_BITS){1'b0}}, count_reg};
            ADDR_ID:     prdata = ID_VALUE;
            ADDR_VCOUNT: prdata = {{(32 - COUNT_BITS){1'b0}}, verify_reg};
            default:     prdata = 32'd0;
        endcase
    end

    assign pready  = 1'b1;
    assign pslverr = psel && penable && ((write && refused) || !mapped);

    // ==========================================================================
    // Outputs to the core
    // ==========================================================================

    // Lock and the output gate are also held low from the write that starts a
    // new calibration, before the ref_clk domain has seen it.
    assign core_en  = ctrl_enable;
    assign div_n    = divn;
    assign post_sel = ctrl_post_sel;
    assign lock     = ref_lock & ~busy;
    assign out_en   = ref_out_en & ~busy;

endmodule
