// ==============================================================================
// calring_ctrl_tb.sv       Self-checking cases of the control logic
// ==============================================================================

`timescale 1ns / 1ps

module calring_ctrl_tb;

    localparam real REF_PERIOD  = 40.0;
    localparam real PCLK_PERIOD = 20.0;
    localparam real OSC_SETTLE  = 20.0;
    localparam real WIDE_NS     = 1.0;
    localparam int  DIV_LATENCY = 2;

    localparam logic [5:0] CTRL   = 6'h00;
    localparam logic [5:0] DIVN   = 6'h04;
    localparam logic [5:0] STATUS = 6'h08;
    localparam logic [5:0] BAND   = 6'h0C;
    localparam logic [5:0] COUNT  = 6'h10;
    localparam logic [5:0] ID     = 6'h14;
    localparam logic [5:0] VCOUNT = 6'h18;

    localparam int LOCK = 0, DONE = 1, FAIL = 2, LOR = 3, BUSY = 4;

    logic        pclk    = 1'b0;
    logic        presetn;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [5:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        ref_clk = 1'b0;
    logic        div_clk;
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

    calring_ctrl dut (.*);

    int  errors = 0;
    int  cases  = 0;
    int  seed   = 7;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // ==========================================================================
    // Reference and register clocks
    // ==========================================================================

    real ref_half    = REF_PERIOD / 2.0;
    bit  ref_running = 1'b0;
    real last_ref_rise;

    always begin
        if (ref_running) begin
            #(ref_half) ref_clk = ~ref_clk;
            if (ref_clk)
                last_ref_rise = $realtime;
        end else begin
            @(ref_running);
        end
    end

    real pclk_half = PCLK_PERIOD / 2.0;

    always #(pclk_half) pclk = ~pclk;

    // ==========================================================================
    // Settling before each search and verify window
    // ==========================================================================

    // The gate-line kick of a code step must have six reference cycles to
    // decay before the divider restart that opens the next window. Values are
    // sampled ahead of the edge's own updates, so a restart seen at one edge
    // was raised at the edge before.
    localparam int SETTLE_EDGES = 6;
    localparam int STATE_SEARCH = 2, STATE_VERIFY = 3, PHASE_SETTLE = 0;

    int settle_edges   = 0;
    int settle_windows = 0;
    bit settling       = 1'b0;

    always @(posedge ref_clk) begin
        if (div_rst && settling) begin
            settle_windows++;
            check(settle_edges == SETTLE_EDGES,
                  $sformatf("window opened %0d reference cycles after its code update",
                            settle_edges));
        end
        settling = (int'(dut.state) == STATE_SEARCH || int'(dut.state) == STATE_VERIFY)
                   && int'(dut.phase) == PHASE_SETTLE;
        settle_edges = settling ? settle_edges + 1 : 0;
    end

    // ==========================================================================
    // Ring, divider and loop
    // ==========================================================================

    // MODE_RING runs the ring at the band of dac_code through a divider that
    // restarts on each rising edge of div_rst. MODE_LOOP stands for a closed
    // loop while pump_en is high: divider edges at the reference edges, with a
    // frequency error and a jitter that puts them either side of the
    // reference edge. MODE_FIXED is a free-running div_clk.
    typedef enum {MODE_RING, MODE_LOOP, MODE_FIXED} mode_t;

    mode_t mode       = MODE_RING;
    bit    loop_allow = 1'b0;
    real   loop_error = 0.0;
    real   loop_jitter = 0.1;
    real   fixed_mhz  = 50.0;
    real   band_base  = 305.0;
    real   band_step  = 10.0;
    real   osc_mhz    = 620.0;

    logic  osc_clk   = 1'b0;
    logic  ring_div  = 1'b0;
    logic  loop_div  = 1'b0;
    logic  fixed_div = 1'b0;
    int    divider_count = 0;

    assign div_clk = mode == MODE_LOOP ? loop_div : mode == MODE_FIXED ? fixed_div : ring_div;

    always @(dac_code or band_base or band_step)
        osc_mhz <= #(OSC_SETTLE) band_base + band_step * dac_code;

    initial forever #(500.0 / osc_mhz) osc_clk = ~osc_clk;

    always @(posedge div_rst) begin
        divider_count = -DIV_LATENCY;
        ring_div      = 1'b0;
    end

    always @(posedge osc_clk) begin
        divider_count = divider_count + 1;
        if (divider_count >= int'(div_n)) begin
            divider_count = 0;
            ring_div      = 1'b1;
        end else if (divider_count == int'(div_n) / 2) begin
            ring_div = 1'b0;
        end
    end

    initial forever begin
        if (mode == MODE_FIXED) begin
            #(500.0 / fixed_mhz) fixed_div = ~fixed_div;
        end else begin
            fixed_div = 1'b0;
            @(mode);
        end
    end

    // Loop stand-in from the pump release, its first edge at the first
    // compared reference edge
    always @(posedge pump_en) if (loop_allow && mode == MODE_RING) fork
        begin : loop_edges
            real start;
            real error;
            int  k;
            start = last_ref_rise;
            mode  = MODE_LOOP;
            k     = 0;
            while (pump_en && mode == MODE_LOOP) begin
                k++;
                error = k * REF_PERIOD * loop_error +
                        loop_jitter * (2.0 * ($unsigned($random(seed)) % 1001) / 1000.0 - 1.0);
                #(start + k * REF_PERIOD + error - $realtime);
                loop_div = 1'b1;
                error    = error - REF_PERIOD * $floor(error / REF_PERIOD + 0.5);
                wide     = error > WIDE_NS || error < -WIDE_NS;
                #(REF_PERIOD / 2.0);
                loop_div = 1'b0;
            end
            wide = 1'b0;
            if (mode == MODE_LOOP)
                mode = MODE_RING;
        end
    join_none

    // ==========================================================================
    // APB
    // ==========================================================================

    logic last_error;

    task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel    <= 1'b1;
        pwrite  <= 1'b1;
        paddr   <= address;
        pwdata  <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        last_error = pslverr;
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
        data       = prdata;
        last_error = pslverr;
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    task automatic wait_status(input int bit_index, input logic level, input int limit_us,
                               input string what);
        logic [31:0] status;
        int          reads;
        reads = 0;
        do begin
            apb_read(STATUS, status);
            reads++;
        end while (status[bit_index] !== level && reads < limit_us * 1000 / (6.0 * pclk_half));
        check(status[bit_index] === level, $sformatf("%s within %0d us", what, limit_us));
    endtask

    task automatic wait_ref_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    // ==========================================================================
    // Monitors
    // ==========================================================================

    bit  check_unknown = 1'b0;
    bit  lock_seen     = 1'b0;
    bit  done_seen     = 1'b0;
    real last_release;

    always @(posedge pclk)
        if (check_unknown && (^{prdata, pready, pslverr, core_en, dac_code, div_n, div_rst,
                                post_sel, int_preset, pump_en, out_en, lock}) === 1'bx)
            check(1'b0, "unknown value on an output");

    always @(posedge pclk)
        if (out_en && !lock)
            check(1'b0, "out_en without lock");

    real done_time;

    always @(posedge lock)       lock_seen = 1'b1;
    always @(posedge dut.ref_cal_done) begin
        done_seen = 1'b1;
        done_time = $realtime;
    end

    // Verify count as the window counter reported it with cal_done
    logic [7:0] done_count;

    always @(posedge dut.ref_cal_done) #1 done_count = dut.report_count;

    // A clean start must qualify in 4 windows: lock 67 cycles after cal_done
    always @(posedge dut.ref_lock)
        if (loop_error == 0.0)
            check($realtime - done_time > 66.5 * REF_PERIOD && $realtime - done_time < 67.5 * REF_PERIOD,
                  $sformatf("lock %0.1f cycles after cal_done", ($realtime - done_time) / REF_PERIOD));

    // The pumps must open on a falling reference edge, half a period before
    // the first compared edge.
    always @(posedge pump_en) begin
        last_release = $realtime;
        check(ref_clk == 1'b0 && $realtime - last_ref_rise == ref_half,
              "pump_en released away from the falling reference edge");
        check(int_preset == 1'b0, "preset held after pump_en");
    end

    // ==========================================================================
    // Cases
    // ==========================================================================

    task automatic calibrate_and_lock(input int n, input string what);
        apb_write(DIVN, n);
        check(!last_error, $sformatf("%s: DIVN = %0d refused", what, n));
        wait_status(DONE, 1'b1, 20, $sformatf("%s: cal_done", what));
        wait_status(LOCK, 1'b1, 10, $sformatf("%s: lock", what));
        check(lock && out_en, $sformatf("%s: lock and out_en outputs", what));
    endtask

    logic [31:0] refused_divn [6] = '{0, 8, 15, 64, 80, 32'hFFFFFFFF};
    logic [5:0]  registers [7]    = '{CTRL, DIVN, STATUS, BAND, COUNT, ID, VCOUNT};
    logic [31:0] words_before [7];

    initial begin
        logic [31:0] data;
        logic [31:0] status;
        logic [31:0] saved;
        real         start;
        int          restarts;

        // Reset, no clocks
        #0.1 presetn = 1'b0;
        #1;
        check((^{prdata, pready, pslverr, core_en, dac_code, div_n, div_rst, post_sel,
                 int_preset, pump_en, out_en, lock}) !== 1'bx, "unknown output in reset");
        check(!lock && !out_en && !pump_en && int_preset && !core_en && !div_rst,
              "output levels in reset");
        check(div_n == 6'd32 && dac_code == 6'd32 && post_sel == 2'd0, "reset codes");
        cases++;

        ref_running = 1'b1;
        #(5.3 * REF_PERIOD);
        presetn       = 1'b1;
        check_unknown = 1'b1;

        // Register map and refused writes
        apb_read(ID, data);
        check(data == 32'h43414C31, "ID");
        apb_read(DIVN, data);
        check(data == 32'd32, "DIVN reset value");
        apb_read(VCOUNT, data);
        check(data == 32'd0 && !last_error, "VCOUNT reset value");
        apb_write(DIVN, 24);
        apb_read(DIVN, saved);
        check(saved == 32'd24 && !last_error, "DIVN write");
        foreach (refused_divn[i]) begin
            apb_write(DIVN, refused_divn[i]);
            check(last_error, $sformatf("DIVN = 0x%0h not refused", refused_divn[i]));
            apb_read(DIVN, data);
            check(data == saved && div_n == saved[5:0],
                  $sformatf("DIVN changed by refused 0x%0h", refused_divn[i]));
            apb_read(STATUS, data);
            check(data == 32'd0, "STATUS changed by a refused write");
        end
        apb_write(CTRL, 32'hC);
        check(last_error, "post_sel = 3 not refused");
        apb_read(CTRL, data);
        check(data == 32'd0 && post_sel == 2'd0 && !core_en, "CTRL changed by a refused write");
        apb_read(6'h1C, data);
        check(last_error, "unmapped read not flagged");
        cases++;

        // Calibrate and hold lock with divider edges either side of the
        // reference edge
        loop_allow = 1'b1;
        apb_write(CTRL, 32'h5);
        #1;
        check(!last_error && core_en && post_sel == 2'd1, "CTRL write");
        calibrate_and_lock(32, "N = 32");
        apb_read(BAND, data);
        check(data == 32'd49, $sformatf("BAND %0d for N = 32 on 305 + 10 code MHz", data));
        wait_ref_cycles(40 * 16);
        check(lock && out_en, "lock lost with divider jitter either side of the reference");
        apb_read(COUNT, data);
        check(data == 32'd16, "COUNT in lock");
        apb_read(VCOUNT, data);
        check(data == 32'(done_count) && done_count != 8'd0,
              $sformatf("VCOUNT %0d in lock, verify counted %0d", data, done_count));
        cases++;

        // DIVN bits above bit 5 refused in lock
        foreach (registers[j])
            apb_read(registers[j], words_before[j]);
        for (int i = 3; i < 6; i++) begin
            apb_write(DIVN, refused_divn[i]);
            check(last_error, $sformatf("DIVN = 0x%0h not refused in lock", refused_divn[i]));
            foreach (registers[j]) begin
                apb_read(registers[j], data);
                check(data == words_before[j],
                      $sformatf("0x%0h reads 0x%0h, 0x%0h before refused DIVN = 0x%0h",
                                registers[j], data, words_before[j], refused_divn[i]));
            end
            check(div_n == 6'd32 && lock && out_en,
                  $sformatf("lock or div_n moved after refused DIVN = 0x%0h", refused_divn[i]));
        end
        cases++;

        // First read after a write
        apb_write(DIVN, 30);
        #1;
        check(!lock && !out_en, "lock or out_en still high after the DIVN write");
        apb_read(STATUS, status);
        check(status[BUSY] && !status[LOCK] && !status[DONE] && !status[FAIL],
              $sformatf("first STATUS after a DIVN write is 0x%0h", status));
        apb_read(VCOUNT, data);
        check(data == 32'd0, $sformatf("VCOUNT %0d after a DIVN write", data));
        wait_status(BUSY, 1'b0, 2, "busy released");
        wait_status(LOCK, 1'b1, 20, "relock at N = 30");
        cases++;

        // Verify count read after cal_done on a 5 MHz pclk, where the first
        // lock window replaces COUNT before the read
        pclk_half = 100.0;
        apb_write(DIVN, 32);
        wait_status(DONE, 1'b1, 20, "cal_done at pclk 5 MHz");
        apb_read(VCOUNT, data);
        check(data == 32'(done_count) && done_count != 8'd0,
              $sformatf("VCOUNT %0d after cal_done at pclk 5 MHz, verify counted %0d", data, done_count));
        wait_status(LOCK, 1'b1, 20, "lock at pclk 5 MHz");
        apb_read(VCOUNT, data);
        check(data == 32'(done_count), $sformatf("VCOUNT %0d in lock at pclk 5 MHz", data));
        pclk_half = PCLK_PERIOD / 2.0;
        cases++;

        // Loss of lock on a 3 % step
        wait_ref_cycles(100);
        loop_error = 0.03;
        start      = $realtime;
        for (int cycle = 0; cycle < 60 && lock; cycle++)
            @(posedge ref_clk);
        check(!lock, "lock held through a 3 % step");
        check($realtime - start <= 3 * 16 * REF_PERIOD + 8 * REF_PERIOD,
              $sformatf("lock fell %0.0f ns after a 3 %% step", $realtime - start));
        wait_ref_cycles(2);
        check(int_preset && !pump_en, "search not restarted after loss of lock");
        loop_error = 0.0;
        wait_status(LOCK, 1'b1, 20, "relock after loss of lock");
        cases++;

        // No false lock on a held 1.2 % offset
        loop_error = 0.012;
        lock_seen  = 1'b0;
        apb_write(DIVN, 32);
        wait_status(FAIL, 1'b1, 60, "time-out of a held 1.2 % offset");
        apb_read(STATUS, status);
        check(!lock_seen && !status[LOCK] && !status[DONE], "false lock on a held 1.2 % offset");
        loop_error = 0.0;
        cases++;

        // N = 48 above code 63 (935 MHz), then a good N
        apb_write(DIVN, 48);
        wait_status(FAIL, 1'b1, 20, "N = 48 refused");
        apb_read(STATUS, status);
        check(!status[LOCK] && !status[DONE] && !lock && !out_en, "lock or cal_done with N = 48");
        apb_read(BAND, data);
        apb_read(COUNT, saved);
        check(data == 32'd63 && saved < 32'd62, $sformatf("N = 48 ended at code %0d count %0d",
                                                        data, saved));
        apb_read(VCOUNT, data);
        check(data == saved, $sformatf("VCOUNT %0d after the refused verify counted %0d", data, saved));
        apb_write(DIVN, 32);
        apb_read(STATUS, status);
        check(status[BUSY] && !status[FAIL], "first STATUS after leaving a failed calibration");
        wait_status(LOCK, 1'b1, 30, "lock after N = 48");
        cases++;

        // Loss of reference for 5 us while locked
        ref_running = 1'b0;
        wait_status(LOR, 1'b1, 10, "lor after the reference stopped");
        check(!lock && !out_en, "lock or out_en with no reference");
        #(5000.0);
        lock_seen   = 1'b0;
        restarts    = 0;
        ref_running = 1'b1;
        fork
            begin : count_restarts
                forever @(posedge div_rst) restarts++;
            end
        join_none
        wait_status(LOCK, 1'b1, 30, "lock after the reference returned");
        disable count_restarts;
        check(restarts >= 8, $sformatf("lock after %0d divider restarts, without a search",
                                       restarts));
        check(dut.ref_lost == 1'b0, "loss of reference still flagged");
        apb_read(STATUS, status);
        check(status[LOR], "lor not sticky");
        apb_write(STATUS, 32'h8);
        apb_read(STATUS, status);
        check(!status[LOR], "lor not cleared by writing 1");
        cases++;

        // Reference stopped in lock with the report toggle at either parity.
        // Loss of reference resets the toggle, so at parity 1 the report
        // bundle is taken again into pclk.
        for (int parity = 0; parity < 2; parity++) begin
            apb_read(VCOUNT, saved);
            check(saved == 32'(done_count) && done_count != 8'd0,
                  $sformatf("VCOUNT %0d in lock, verify counted %0d", saved, done_count));
            while (dut.report_toggle !== 1'(parity))
                @(posedge ref_clk);
            ref_running = 1'b0;
            wait_status(LOR, 1'b1, 10, $sformatf("lor after a stop at parity %0d", parity));
            check(dut.report_toggle == 1'b0, "report toggle not reset by loss of reference");
            apb_read(VCOUNT, data);
            check(data == saved, $sformatf("VCOUNT %0d with no reference at parity %0d, %0d before",
                                           data, parity, saved));
            ref_running = 1'b1;
            wait_ref_cycles(20);
            apb_read(VCOUNT, data);
            check(data == saved, $sformatf("VCOUNT %0d after the reference returned at parity %0d",
                                           data, parity));
            wait_status(LOCK, 1'b1, 30, $sformatf("lock after a stop at parity %0d", parity));
            apb_read(VCOUNT, data);
            check(data == 32'(done_count), $sformatf("VCOUNT %0d after relock, verify counted %0d",
                                                     data, done_count));
            apb_write(STATUS, 32'h8);
        end
        cases++;

        // Reference stopped while div_rst is high
        apb_write(DIVN, 31);
        fork
            @(posedge div_rst);
            wait_ref_cycles(100);
        join_any
        disable fork;
        #1;
        ref_running = 1'b0;
        check(div_rst, "div_rst low at the stop");
        wait_status(LOR, 1'b1, 10, "lor with the reference stopped during a restart");
        check(!div_rst, "div_rst high in loss of reference");
        ref_running = 1'b1;
        wait_status(LOCK, 1'b1, 30, "lock after a stop during a restart");
        apb_write(STATUS, 32'h8);
        cases++;

        // div_clk at its fastest and slowest against a steady reference
        loop_allow = 1'b0;
        apb_write(CTRL, 32'h0);
        for (int i = 0; i < 2; i++) begin
            fixed_mhz = i == 0 ? 100.0 : 3.0;
            mode      = MODE_FIXED;
            wait_ref_cycles(750);
            apb_read(STATUS, status);
            check(!status[LOR], $sformatf("false loss of reference at div_clk %0.0f MHz", fixed_mhz));
            ref_running = 1'b0;
            wait_status(LOR, 1'b1, 10, $sformatf("lor at div_clk %0.0f MHz", fixed_mhz));
            ref_running = 1'b1;
            wait_ref_cycles(100);
            check(dut.ref_lost == 1'b0, $sformatf("lor not cleared at div_clk %0.0f MHz", fixed_mhz));
            apb_write(STATUS, 32'h8);
            apb_read(STATUS, status);
            check(!status[LOR], "lor not cleared by writing 1");
        end
        mode = MODE_RING;
        cases++;

        // Reference far below 25 MHz: no lock, and no wrapped count
        apb_write(CTRL, 32'h1);
        for (int i = 0; i < 2; i++) begin
            band_base   = i == 0 ? 305.0 : 1600.0;
            ref_half    = i == 0 ? 62.5 : 50.0;
            lock_seen   = 1'b0;
            done_seen   = 1'b0;
            apb_write(DIVN, 32);
            wait_status(FAIL, 1'b1, 200, $sformatf("failure at a %0.0f MHz reference",
                                                   500.0 / ref_half));
            check(!lock_seen && !lock, "lock at a slow reference");
            if (i == 1) begin
                apb_read(COUNT, data);
                check(!done_seen && data == 32'd255,
                      $sformatf("verify at a 10 MHz reference gave COUNT %0d", data));
            end
        end
        ref_half  = 500.0;
        apb_write(DIVN, 32);
        wait_ref_cycles(200);
        check(!lock_seen && !lock && !out_en, "lock at a 1 MHz reference");
        ref_half  = REF_PERIOD / 2.0;
        band_base = 305.0;
        cases++;

        check(settle_windows >= 7, $sformatf("only %0d search and verify windows seen",
                                             settle_windows));
        $display("settle_windows = %0d", settle_windows);
        $display("cases = %0d", cases);
        $display("failures = %0d", errors);
        if (errors != 0)
            $fatal(1, "calring_ctrl testbench failed");
        $finish;
    end

endmodule
