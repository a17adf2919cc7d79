// Trim search testbench

`timescale 1ns / 1ps

module trim_search_tb;

    localparam real REF_PERIOD_NS = 62.5;
    localparam int  QUIET_CYCLES  = 1024;
    localparam int  SEARCH_CYCLES = 8000;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       osc_clk;
    logic [4:0] code;
    logic       done;
    logic       error;

    int      seed = 7;
    int      passed = 0;
    int      failed = 0;
    real     worst_pct = 0.0;
    int      osc_rises = 0;
    realtime last_rise_ns = 0.0;
    realtime done_rise_ns = 0.0;
    bit      watching = 1'b0;
    int      unknown_events = 0;

    osc_model osc (
        .code   (code),
        .osc_clk(osc_clk)
    );

    trim_search dut (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .en     (en),
        .osc_clk(osc_clk),
        .code   (code),
        .done   (done),
        .error  (error)
    );

    // Offset the reference from the oscillator
    initial begin
        #(7.3);
        forever #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;
    end

    always @(posedge osc_clk) begin
        osc_rises++;
        last_rise_ns = $realtime;
    end

    always @(posedge done)
        done_rise_ns = $realtime;

    // Use a reduction, because $isunknown of a concatenation is always 1 in Icarus
    always @(code or done or error)
        if (watching && (^{code, done, error}) === 1'bx)
            unknown_events++;

    // Record one case
    task automatic record(input string name, input bit ok, input real error_pct);
        if (ok) begin
            passed++;
            if (error_pct > worst_pct)
                worst_pct = error_pct;
        end else begin
            failed++;
            worst_pct = 100.0;
        end
        $display("%s %s", ok ? "PASS" : "FAIL", name);
    endtask

    // Random real in [low, high) from the fixed seed
    function automatic real uniform(input real low, input real high);
        int unsigned draw;
        draw = $random(seed);
        return low + (high - low) * (draw % 100000) / 100000.0;
    endfunction

    // Restart the oscillator of a die with a random phase
    task automatic start_oscillator(input real f14_mhz);
        osc.running = 1'b0;
        #(2000.0);
        osc.f14_mhz  = f14_mhz;
        osc.start_ns = uniform(0.0, 1000.0);
        osc.running  = 1'b1;
    endtask

    task automatic stop_oscillator();
        osc.running = 1'b0;
    endtask

    // Wait for done, bounded by a number of reference cycles
    task automatic wait_done(input int max_cycles, output bit seen, output int cycles);
        seen   = 1'b0;
        cycles = 0;
        while (!seen && cycles < max_cycles) begin
            @(posedge clk_ref);
            cycles++;
            if (done === 1'b1)
                seen = 1'b1;
        end
    endtask

    // Watch that en low holds code 14, done 0 and error 0
    task automatic hold_idle(input real hold_ns, output bit ok);
        realtime stop_ns;
        ok = 1'b1;
        repeat (4) @(posedge clk_ref);
        stop_ns = $realtime + hold_ns;
        while ($realtime < stop_ns) begin
            @(posedge clk_ref);
            if (code !== 5'd14 || done !== 1'b0 || error !== 1'b0)
                ok = 1'b0;
        end
    endtask

    // Raise en after an idle spell with no oscillator running
    task automatic enable_without_oscillator(output bit idle_ok, output real t0_ns);
        en = 1'b0;
        stop_oscillator();
        hold_idle(5000.0, idle_ok);
        #(uniform(0.0, 500.0));
        en = 1'b1;
        t0_ns = $realtime;
    endtask

    // Judge a final code against 1.00 MHz
    task automatic judge(input real f14_mhz, input int trial, output bit ok, output real error_pct);
        real best_pct;
        real step_pct;
        real pct;
        best_pct = 100.0;
        for (int c = 0; c < 32; c++) begin
            pct = 100.0 * (f14_mhz * (56 + c) / 70.0 - 1.0);
            if (pct < 0.0)
                pct = -pct;
            if (pct < best_pct)
                best_pct = pct;
        end
        error_pct = 100.0 * (f14_mhz * (56 + trial) / 70.0 - 1.0);
        if (error_pct < 0.0)
            error_pct = -error_pct;

        // Allow half a step plus one count, with 0.05 % for rounding
        step_pct = 100.0 * f14_mhz / 70.0;
        ok = error_pct <= ((best_pct > step_pct / 2.0) ? best_pct : step_pct / 2.0)
                          + 100.0 / 256.0 + 0.05;
    endtask

    // Run one full search from en rising and check it
    task automatic search(input string name, input real f14_mhz, output bit ok, output real error_pct);
        int  rises_at_start;
        int  rises;
        int  cycles;
        bit  seen;
        bit  in_range;
        bit  full;
        int  first_trial;
        int  first_rises;

        #(uniform(0.0, 500.0));
        rises_at_start = osc_rises;
        en = 1'b1;

        // Note the first trial code and when it comes
        first_trial = -1;
        first_rises = 0;
        fork
            begin
                @(code);
                first_trial = code;
                first_rises = osc_rises - rises_at_start;
            end
        join_none
        wait_done(SEARCH_CYCLES, seen, cycles);
        disable fork;
        rises = osc_rises - rises_at_start;

        judge(f14_mhz, code, in_range, error_pct);

        // A full search takes 32 + 5 x 20 cycles, and 20 more to measure code 0
        full = (rises >= 132 && rises <= 134) || (code <= 1 && rises >= 152 && rises <= 154);
        ok = seen && !error && in_range && full && first_trial == 16
             && first_rises >= 32 && first_rises <= 33;

        $display("  %s: f14 %.4f MHz, code %0d, f %.4f MHz, error %.3f %%, %0d cycles, first trial %0d after %0d",
                 name, f14_mhz, code, osc.frequency_mhz(code), error_pct, rises, first_trial, first_rises);
        if (!seen)
            $display("  %s: no done within %0d reference cycles", name, SEARCH_CYCLES);
    endtask

    initial begin
        bit  ok;
        bit  idle_ok;
        real error_pct;
        real f14_mhz;
        real t0_ns;
        real delay;
        int  cycles;
        int  rises_at_start;
        bit  seen;
        bit  search_ok;

        $display("trim_search testbench");

        // Reset with en low
        rst_n = 1'b1;
        #(10.0);
        rst_n = 1'b0;
        #(500.0);
        rst_n = 1'b1;
        watching = 1'b1;
        start_oscillator(1.0);
        hold_idle(100000.0, ok);
        record("idle after reset holds code 14 for 100 us", ok, 0.0);

        // Sweep dies from 0.80 to 1.20 MHz, then dies below, inside and beyond the ends of the window
        for (int die = 0; die < 28; die++) begin
            if (die < 25)
                f14_mhz = 0.80 + 0.40 * die / 24.0;
            else if (die == 25)
                f14_mhz = 0.79;
            else if (die == 26)
                f14_mhz = 1.245;
            else
                f14_mhz = 1.27;
            en = 1'b0;
            start_oscillator(f14_mhz);
            hold_idle(5000.0, idle_ok);
            search($sformatf("die %0d", die), f14_mhz, ok, error_pct);
            record($sformatf("die %0d, f14 %.4f MHz, error %.3f %%", die, f14_mhz, error_pct),
                   ok && idle_ok, error_pct);
        end

        // Disable in the middle of bit 2, re-enable 20 us later
        en = 1'b0;
        start_oscillator(0.9);
        hold_idle(5000.0, idle_ok);
        #(uniform(0.0, 500.0));
        en = 1'b1;
        rises_at_start = osc_rises;
        wait (osc_rises - rises_at_start >= 82);
        en = 1'b0;
        hold_idle(20000.0 - 4 * REF_PERIOD_NS, ok);
        search("restart", 0.9, search_ok, error_pct);
        record($sformatf("disable mid-search and re-enable after 20 us, error %.3f %%", error_pct),
               ok && search_ok && idle_ok, error_pct);

        // Re-enable after done on another die
        en = 1'b0;
        start_oscillator(1.1);
        hold_idle(5000.0, idle_ok);
        search("first", 1.1, search_ok, error_pct);
        en = 1'b0;
        repeat (4) @(posedge clk_ref);
        ok = search_ok && done === 1'b0 && code === 5'd14 && error === 1'b0;
        osc.f14_mhz = 0.85;
        hold_idle(10000.0, idle_ok);
        search("second", 0.85, search_ok, error_pct);
        record($sformatf("re-enable after done, done drops and a new search runs, error %.3f %%", error_pct),
               ok && idle_ok && search_ok, error_pct);

        // Oscillator that never starts
        enable_without_oscillator(idle_ok, t0_ns);
        wait_done(2 * QUIET_CYCLES, seen, cycles);
        delay = (done_rise_ns - t0_ns) / REF_PERIOD_NS;
        ok = seen && error === 1'b1 && code === 5'd14;
        ok = ok && delay >= QUIET_CYCLES - 24 && delay <= QUIET_CYCLES;
        repeat (200) @(posedge clk_ref);
        ok = ok && done === 1'b1 && error === 1'b1 && code === 5'd14;
        $display("  no start: error %.1f reference cycles after en", delay);
        record($sformatf("oscillator never starts, error after %.1f cycles", delay), ok && idle_ok, 0.0);

        // Recover from the error on the next enable
        en = 1'b0;
        start_oscillator(0.95);
        hold_idle(5000.0, idle_ok);
        search("recover", 0.95, search_ok, error_pct);
        record($sformatf("search after an error, error %.3f %%", error_pct), search_ok && idle_ok, error_pct);

        // Supply ramp after en: the oscillator starts 90 us after en, past the timeout
        enable_without_oscillator(idle_ok, t0_ns);
        fork
            begin
                #(90000.0);
                osc.f14_mhz  = 1.08;
                osc.start_ns = uniform(0.0, 1000.0);
                osc.running  = 1'b1;
            end
        join_none
        wait_done(2 * QUIET_CYCLES, seen, cycles);
        delay = (done_rise_ns - t0_ns) / REF_PERIOD_NS;
        ok = seen && error === 1'b1 && code === 5'd14;

        // Hold the error while the late oscillator runs
        #(t0_ns + 120000.0 - $realtime);
        ok = ok && osc.running && done === 1'b1 && error === 1'b1 && code === 5'd14;
        $display("  late start: error %.1f reference cycles after en, held with the oscillator running", delay);

        // Lower and raise en for a full search
        en = 1'b0;
        hold_idle(5000.0, idle_ok);
        search("late start", 1.08, search_ok, error_pct);
        record($sformatf("oscillator starts 90 us after en, error then a full search after en toggles, error %.3f %%",
                         error_pct), ok && idle_ok && search_ok, error_pct);

        // Oscillator that stops in the middle of a search
        en = 1'b0;
        start_oscillator(1.0);
        hold_idle(5000.0, idle_ok);
        en = 1'b1;
        rises_at_start = osc_rises;
        wait (osc_rises - rises_at_start >= 60);
        stop_oscillator();
        wait_done(2 * QUIET_CYCLES, seen, cycles);
        delay = (done_rise_ns - last_rise_ns) / REF_PERIOD_NS;
        ok = seen && error === 1'b1 && code === 5'd14;
        ok = ok && delay >= QUIET_CYCLES - 24 && delay <= QUIET_CYCLES;
        $display("  stop: error %.1f reference cycles after the last edge", delay);
        record($sformatf("oscillator stops mid-search, error after %.1f cycles", delay), ok && idle_ok, 0.0);

        en = 1'b0;
        #(2000.0);
        record($sformatf("no unknown output after reset, %0d events", unknown_events), unknown_events == 0, 0.0);

        $display("worst_error_pct = %.3f", worst_pct);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
