// ==============================================================================
// search_tb.sv             Search and verify against a band table
// ==============================================================================

`timescale 1ns / 1fs

module search_tb;

    localparam real REF_PERIOD     = 40.0;
    localparam real PCLK_PERIOD    = 20.0;
    localparam real OSC_SETTLE     = 20.0;
    localparam int  DIV_LATENCY    = 2;
    localparam int  SEARCH_WINDOWS = 6;
    localparam int  POLL_LIMIT     = 2000;

    logic        pclk    = 1'b0;
    logic        presetn = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [5:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        ref_clk = 1'b0;
    logic        osc_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        wide    = 1'b0;
    logic        core_en;
    logic [5:0]  dac_code;
    logic [5:0]  div_n;
    logic        div_rst;
    logic [1:0]  post_sel;
    logic        int_preset;
    logic        pump_en;
    logic        out_en;
    logic        lock;

    real   band_mhz [64];
    real   osc_mhz;
    int    seed;
    string bands_path;
    string ratio_list;

    calring_ctrl dut (.*);

    task automatic stop_with(input string message);
        $display("error = %s", message);
        $fatal(1, "search testbench stopped");
    endtask

    // ==========================================================================
    // Band table
    // ==========================================================================

    task automatic load_bands();
        reg [8*256-1:0] line;
        string          rest;
        int             handle;
        int             status;
        int             line_number;
        int             band;
        int             loaded;
        real            mhz;
        bit             seen [64];

        handle = $fopen(bands_path, "r");
        if (handle == 0)
            stop_with($sformatf("cannot open band table %s", bands_path));

        line_number = 0;
        loaded      = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            if ($sscanf(line, "%s", rest) == 1 && rest[0] != "#") begin
                status = $sscanf(line, "%d %f %s", band, mhz, rest);
                if (status == 3 && rest[0] == "#")
                    status = 2;
                if (status != 2 || band < 0 || band > 63 || !(mhz > 0.0))
                    stop_with($sformatf("garbled band table line %0d of %s", line_number, bands_path));
                if (seen[band])
                    stop_with($sformatf("code %0d repeated at line %0d of %s", band, line_number, bands_path));
                seen[band]     = 1'b1;
                band_mhz[band] = mhz;
                loaded++;
            end
        end
        $fclose(handle);

        if (loaded != 64)
            stop_with($sformatf("%0d of 64 codes in %s", loaded, bands_path));
    endtask

    // ==========================================================================
    // Ratio list
    // ==========================================================================

    int ratios [$];

    task automatic parse_ratios();
        string field;
        int    value;
        field = "";
        for (int i = 0; i <= ratio_list.len(); i++) begin
            if (i == ratio_list.len() || ratio_list[i] == ",") begin
                if (field.len() == 0 || $sscanf(field, "%d", value) != 1)
                    stop_with($sformatf("garbled ratio list %s", ratio_list));
                for (int j = 0; j < field.len(); j++)
                    if (field[j] < "0" || field[j] > "9")
                        stop_with($sformatf("garbled ratio list %s", ratio_list));
                if (value < 16 || value > 63)
                    stop_with($sformatf("division ratio %0d outside 16 to 63", value));
                ratios.push_back(value);
                field = "";
            end else begin
                field = {field, ratio_list.substr(i, i)};
            end
        end
    endtask

    // ==========================================================================
    // Clocks, ring and divider
    // ==========================================================================

    always #(REF_PERIOD / 2.0)  ref_clk = ~ref_clk;
    always #(PCLK_PERIOD / 2.0) pclk    = ~pclk;

    // Oscillator follows the code after a settling delay
    always @(dac_code)
        osc_mhz <= #(OSC_SETTLE) band_mhz[dac_code];

    task automatic run_oscillator();
        forever #(500.0 / osc_mhz) osc_clk = ~osc_clk;
    endtask

    // Divider by div_n, restarted by each rising edge of div_rst
    int divider_count;

    always @(posedge div_rst) begin
        divider_count = -DIV_LATENCY;
        div_clk       = 1'b0;
    end

    always @(posedge osc_clk) begin
        divider_count = divider_count + 1;
        if (divider_count >= int'(div_n)) begin
            divider_count = 0;
            div_clk       = 1'b1;
        end else if (divider_count == int'(div_n) / 2) begin
            div_clk = 1'b0;
        end
    end

    // ==========================================================================
    // Window checks
    // ==========================================================================

    // The expected count is every div_clk edge from half a reference cycle
    // after the restart to the end of the window.
    int  window_index;
    int  window_cycles;
    int  expected_count;
    real window_open;
    real window_close;

    localparam int COUNT_FULL = 255;

    function automatic int saturated(input int count);
        return count > COUNT_FULL ? COUNT_FULL : count;
    endfunction

    int  closed_index;
    int  closed_count;

    always @(posedge div_rst) begin
        closed_index   = window_index;
        closed_count   = expected_count;
        window_index++;
        window_cycles  = (window_index > SEARCH_WINDOWS) ? 64 : 32;
        window_open    = $realtime;
        window_close   = $realtime + window_cycles * REF_PERIOD;
        expected_count = 0;
    end

    always @(posedge div_rst) begin
        #1;
        if (closed_index > 0 && closed_index <= SEARCH_WINDOWS &&
            dut.report_count !== 8'(saturated(closed_count)))
            stop_with($sformatf("N = %0d window %0d counted %0d, divider gave %0d",
                                div_n, closed_index, dut.report_count, closed_count));
    end

    always @(negedge div_rst)
        if (window_index > 0 && $realtime - window_open != REF_PERIOD)
            stop_with($sformatf("div_rst high for %0.3f ns", $realtime - window_open));

    always @(posedge div_clk)
        if (window_index > 0 && window_index <= SEARCH_WINDOWS + 1 &&
            $realtime > window_open + REF_PERIOD / 2.0 && $realtime < window_close)
            expected_count++;

    always @(dac_code)
        if (window_index > 0 && window_index <= SEARCH_WINDOWS + 1 && $realtime < window_close)
            stop_with($sformatf("code changed inside window %0d", window_index));

    // ==========================================================================
    // APB
    // ==========================================================================

    task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel    <= 1'b1;
        pwrite  <= 1'b1;
        paddr   <= address;
        pwdata  <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        if (pslverr)
            stop_with($sformatf("write of 0x%0h to 0x%0h refused", data, address));
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
        @(posedge pclk);
        psel    <= 1'b1;
        pwrite  <= 1'b0;
        paddr   <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        data     = prdata;
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

    initial begin
        logic [31:0] status;
        logic [31:0] band;
        logic [31:0] count;
        int          polls;
        int          wait_ns;
        int          verify_count;

        if (!$value$plusargs("bands=%s", bands_path))
            stop_with("no band table (+bands=FILE)");
        if (!$value$plusargs("n=%s", ratio_list))
            stop_with("no division ratio (+n=N or +n=N1,N2,...)");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        parse_ratios();
        load_bands();

        osc_mhz       = band_mhz[32];
        divider_count = 0;
        window_index  = 0;
        closed_index  = 0;
        fork
            run_oscillator();
        join_none

        #(3.3 * REF_PERIOD);
        if ((^{prdata, pready, pslverr, core_en, dac_code, div_n, div_rst, post_sel,
               int_preset, pump_en, out_en, lock}) === 1'bx)
            stop_with("unknown value on an output in reset");
        presetn = 1'b1;

        foreach (ratios[i]) begin
            // Random start phase of the ring against the reference
            wait_ns = $unsigned($random(seed)) % 1000;
            #(wait_ns * 1.0);

            window_index = 0;
            apb_write(6'h04, 32'(ratios[i]));
            if (i == 0)
                apb_write(6'h00, 32'h1);

            polls = 0;
            do begin
                apb_read(6'h08, status);
                polls++;
                if ((^{dac_code, div_rst, int_preset, pump_en, out_en, lock, status}) === 1'bx)
                    stop_with("unknown value on an output");
                if (polls > POLL_LIMIT)
                    stop_with($sformatf("N = %0d: no result after %0d status reads", ratios[i], polls));
            end while (status[4] || !(status[1] || status[2]));

            apb_read(6'h0C, band);
            apb_read(6'h10, count);
            if (band[5:0] != 6'(dut.code))
                stop_with($sformatf("BAND reads %0d, code is %0d", band, dut.code));
            verify_count = (window_index == SEARCH_WINDOWS + 1) ? expected_count : closed_count;
            if (window_index < SEARCH_WINDOWS + 1 || count != 32'(saturated(verify_count)))
                stop_with($sformatf("N = %0d verify counted %0d, divider gave %0d",
                                    ratios[i], count, verify_count));
            if (status[0] || status[1] == status[2])
                stop_with($sformatf("N = %0d ended with STATUS 0x%0h", ratios[i], status));

            $display("result n = %0d code = %0d count = %0d done = %0d fail = %0d",
                     ratios[i], band, count, status[1], status[2]);
        end
        $finish;
    end

endmodule
