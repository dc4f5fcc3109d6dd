// ==============================================================================
// band_search_tb.sv        Band search against a behavioural ring and divider
// ==============================================================================

`timescale 1ns / 1fs

module band_search_tb;

    localparam real REF_PERIOD     = 40.0;
    localparam real OSC_SETTLE     = 20.0;
    localparam int  DIV_LATENCY    = 2;
    localparam int  SEARCH_WINDOWS = 6;
    localparam int  TIMEOUT_CYCLES = 600;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       start   = 1'b0;
    logic       osc_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic [5:0] code;
    logic       div_rst;
    logic       done;
    logic       fail;
    logic [9:0] count;

    real   band_mhz [64];
    real   osc_mhz;
    int    n;
    int    seed;
    string bands_path;

    band_search dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .start   (start),
        .div_clk (div_clk),
        .code    (code),
        .div_rst (div_rst),
        .done    (done),
        .fail    (fail),
        .count   (count)
    );

    task automatic stop_with(input string message);
        $display("error = %s", message);
        $fatal(1, "band search testbench stopped");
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
    // Clocks
    // ==========================================================================

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // Oscillator follows the code after a settling delay
    always @(code)
        osc_mhz <= #(OSC_SETTLE) band_mhz[code];

    task automatic run_oscillator();
        real phase;
        phase = ($unsigned($random(seed)) / 4294967296.0) * 1.0e3 / osc_mhz;
        #(phase);
        forever #(500.0 / osc_mhz) osc_clk = ~osc_clk;
    endtask

    // Divider by n, restarted by each rising edge of div_rst
    int divider_count;

    always @(posedge div_rst) begin
        divider_count = -DIV_LATENCY;
        div_clk       = 1'b0;
    end

    always @(posedge osc_clk) begin
        divider_count = divider_count + 1;
        if (divider_count >= n) begin
            divider_count = 0;
            div_clk       = 1'b1;
        end else if (divider_count == n / 2) begin
            div_clk = 1'b0;
        end
    end

    // ==========================================================================
    // Window checks
    // ==========================================================================

    // The expected count is every div_clk edge from half a reference cycle
    // after the restart to the end of the window.
    int  window_index = 0;
    int  window_cycles;
    int  expected_count;
    real window_open;
    real window_close;

    task automatic check_count();
        if (window_index > 0 && count !== 10'(expected_count))
            stop_with($sformatf("window %0d counted %0d, divider gave %0d",
                                window_index, count, expected_count));
    endtask

    always @(posedge div_rst) begin
        check_count();
        window_index++;
        window_cycles  = (window_index > SEARCH_WINDOWS) ? 64 : 32;
        window_open    = $realtime;
        window_close   = $realtime + window_cycles * REF_PERIOD;
        expected_count = 0;
    end

    always @(negedge div_rst)
        if (window_index > 0 && $realtime - window_open != REF_PERIOD)
            stop_with($sformatf("div_rst high for %0.3f ns", $realtime - window_open));

    always @(posedge div_clk)
        if (window_index > 0 && $realtime > window_open + REF_PERIOD / 2.0 &&
            $realtime < window_close)
            expected_count++;

    always @(code)
        if (window_index > 0 && $realtime < window_close)
            stop_with($sformatf("code changed inside window %0d", window_index));

    // ==========================================================================
    // Run
    // ==========================================================================

    initial begin
        int cycles;

        rst_n = 1'b0;
        if (!$value$plusargs("bands=%s", bands_path))
            stop_with("no band table (+bands=FILE)");
        if (!$value$plusargs("n=%d", n))
            stop_with("no division ratio (+n=N)");
        if (n < 16 || n > 63)
            stop_with($sformatf("division ratio %0d outside 16 to 63", n));
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;

        load_bands();
        #1;
        osc_mhz       = band_mhz[code];
        divider_count = $unsigned($random(seed)) % n;
        fork
            run_oscillator();
        join_none

        #(3.3 * REF_PERIOD);
        rst_n = 1'b1;
        @(negedge ref_clk);
        start = 1'b1;

        cycles = 0;
        while (done !== 1'b1) begin
            @(posedge ref_clk);
            cycles++;
            if ((^{code, div_rst, done, fail, count}) === 1'bx)
                stop_with("unknown value on an output");
            if (cycles > TIMEOUT_CYCLES)
                stop_with($sformatf("time-out after %0d reference cycles", cycles));
        end
        check_count();

        $display("code = %0d", code);
        $display("count = %0d", count);
        $display("done = %0d", done);
        $display("fail = %0d", fail);
        $finish;
    end

endmodule
