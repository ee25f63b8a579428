`timescale 1ns/1ps

module tb_cal_ctrl;

    localparam real PERIOD        = 250.0;
    localparam int  DONE_LIMIT    = 160;     // periods from reset release
    localparam real ERROR_LIMIT   = 0.75;    // codes
    localparam real SKEW          = 0.25;    // codes, set by the kick divider's k
    localparam real CODE_TO_RUN   = 2.0;     // periods from a code step to the run window
    localparam real SAMPLE_TIME   = 1.5;     // periods of sampling before the top switches open

    localparam logic [4:0] TAP_HIGH   = 5'b00001;
    localparam logic [4:0] TAP_HIGH_K = 5'b00010;
    localparam logic [4:0] TAP_MID    = 5'b00100;
    localparam logic [4:0] TAP_LOW_K  = 5'b01000;
    localparam logic [4:0] TAP_LOW    = 5'b10000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       vcm_fast, en, smp, arm, cclk, rclk, done;
    logic [4:0] tap;

    cal_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // behavioural replica and comparator
    real true_code = 32.0;
    real offset    = 0.0;
    real skew      = SKEW;

    always @(posedge cclk) begin
        if (tap == TAP_HIGH_K)
            cmp <= !(code < true_code + skew + offset);
        else if (tap == TAP_LOW_K)
            cmp <= (code < true_code + skew - offset);
        else
            cmp <= 1'bx;
    end

    // run window, as runwin forms it
    logic run;
    assign run = rclk & !arm;

    // protocol and unknown-value monitor
    int  violations = 0;
    bit  monitor_on = 1'b0;
    int  run_windows = 0;

    // Icarus 13 gives $isunknown of a concatenation wrongly, so reduce instead
    function automatic bit has_unknown();
        return (^{code, vcm_fast, en, smp, tap, arm, cclk, rclk, done}) === 1'bx;
    endfunction

    task automatic flag(input string what);
        violations++;
        if (violations <= 10)
            $display("  violation at %0t: %s", $time, what);
    endtask

    always @(clk) begin
        #1;
        if (monitor_on) begin
            if (has_unknown())
                flag($sformatf("output unknown: code %b tap %b flags %b", code, tap,
                               {vcm_fast, en, smp, arm, cclk, done}));
            if (en && !$onehot(tap)) flag("plate select not one-hot");
            if (done && ({arm, cclk, rclk, en, vcm_fast, smp} != '0 || tap != TAP_MID))
                flag("outputs not parked after done");
            if (run && smp) flag("run with the top switches closed");
            if (run && tap != TAP_MID) flag("run off the shared tap");
            if (smp && tap != TAP_HIGH && tap != TAP_LOW) flag("sample off the sample taps");
            if (cclk && (smp || run)) flag("compare while sampling or running");
        end
    end

    // time left to the dac and to the sampling before each run window
    realtime code_changed = 0.0;
    realtime smp_rose = 0.0;
    always @(code) code_changed = $realtime;
    always @(posedge smp) smp_rose = $realtime;
    always @(negedge smp)
        if (monitor_on && rst_n && en && $realtime - smp_rose < SAMPLE_TIME * PERIOD - 1e-3)
            flag($sformatf("sampled for %.1f ns", $realtime - smp_rose));
    always @(posedge rclk)
        if (monitor_on && $realtime - code_changed < CODE_TO_RUN * PERIOD - 1e-3)
            flag($sformatf("run %.1f ns after a code step", $realtime - code_changed));

    realtime run_rose = 0.0;
    bit      run_open = 1'b0;
    always @(run) begin
        if (run === 1'b1) begin
            run_rose = $realtime;
            run_open = 1'b1;
        end else if (run === 1'b0 && run_open) begin
            if ($realtime - run_rose != PERIOD) flag("run window not one period");
            run_windows++;
            run_open = 1'b0;
        end
    end
    always @(negedge arm)
        if (monitor_on && rclk) flag("arm falls before rclk");

    // case bookkeeping
    int passed = 0;
    int failed = 0;

    task automatic reset_pulse();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        monitor_on = 1'b1;
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_done(output int periods, output bit timed_out);
        periods   = 0;
        timed_out = 1'b0;
        while (!done) begin
            @(negedge clk);
            periods++;
            if (periods > DONE_LIMIT) begin
                timed_out = 1'b1;
                return;
            end
        end
    endtask

    // one calibration; returns the code error without counting the case
    task automatic calibrate(input real x, input real o, output real error, output bit ok);
        int       periods;
        bit       timed_out;
        int       violations_before;
        logic [5:0] final_code;

        true_code   = x;
        offset      = o;
        violations_before      = violations;
        run_windows = 0;
        reset_pulse();
        wait_done(periods, timed_out);
        final_code = code;
        repeat (3) @(negedge clk);
        if (code !== final_code) flag("code moved after done");
        error = real'(code) - x;
        ok = !timed_out && violations == violations_before && run_windows == 12;
        if (timed_out) $display("  x %.2f o %.1f: no done within %0d periods", x, o, DONE_LIMIT);
        if (!timed_out && run_windows != 12)
            $display("  x %.2f o %.1f: %0d run windows", x, o, run_windows);
    endtask

    task automatic check_case(input string name, input real x, input real o);
        real error;
        bit  ok;
        calibrate(x, o, error, ok);
        if (ok && (error <= ERROR_LIMIT + 1e-9) && (error >= -ERROR_LIMIT - 1e-9)) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: x %.2f o %.1f code %0d error %.3f", name, x, o, code, error);
        end
    endtask

    task automatic check_bool(input string name, input bit ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    real xs[4] = '{20.98, 40.9, 5.99, 57.97};
    real os[3] = '{0.0, 3.0, -3.0};

    initial begin
        $timeformat(-9, 0, " ns", 0);
    end

    initial begin
        real error, worst_low, worst_high, worst_half;
        bit  ok;
        int  sweep_failures;

        // codes just below an integer
        foreach (xs[i])
            foreach (os[j])
                check_case("near integer", xs[i], os[j]);

        // sweep of code against comparator offset
        worst_low  = 0.0;
        worst_high = 0.0;
        sweep_failures = 0;
        for (int i = 0; i <= 785; i++) begin
            for (int j = 0; j <= 60; j++) begin
                real x, o;
                x = (400.0 + 7.0 * i) / 100.0;
                o = (-30.0 + j) / 10.0;
                calibrate(x, o, error, ok);
                if (error < worst_low)  worst_low  = error;
                if (error > worst_high) worst_high = error;
                if (!ok || error > ERROR_LIMIT + 1e-9 || error < -ERROR_LIMIT - 1e-9) begin
                    failed++;
                    sweep_failures++;
                    if (sweep_failures <= 10)
                        $display("FAIL sweep: x %.2f o %.1f code %0d error %.3f", x, o, code, error);
                end else begin
                    passed++;
                end
            end
        end
        $display("sweep: error from %.3f to %.3f codes, %0d failures", worst_low, worst_high,
                 sweep_failures);

        // a half-code skew must exceed the limit somewhere, else the sweep proves nothing
        skew = 0.5;
        worst_half = 0.0;
        for (int i = 0; i <= 785; i += 5) begin
            for (int j = 0; j <= 60; j += 3) begin
                calibrate((400.0 + 7.0 * i) / 100.0, (-30.0 + j) / 10.0, error, ok);
                if (error > worst_half)  worst_half = error;
                if (-error > worst_half) worst_half = -error;
            end
        end
        skew = SKEW;
        $display("half-code skew: worst error %.3f codes", worst_half);
        check_bool("half-code skew exceeds the limit", worst_half > ERROR_LIMIT);

        // reset in mid-calibration
        true_code = 12.6;
        offset    = 1.3;
        reset_pulse();
        repeat (45) @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_bool("mid reset clears",
                   code == 6'd32 && !done && en && vcm_fast && smp && !arm && !cclk
                   && tap == TAP_HIGH);
        #(PERIOD);
        rst_n = 1'b1;
        begin
            int  periods;
            bit  timed_out;
            wait_done(periods, timed_out);
            error = real'(code) - true_code;
            check_bool("mid reset restarts",
                       !timed_out && error <= ERROR_LIMIT && error >= -ERROR_LIMIT);
        end

        // reset after done
        rst_n = 1'b0;
        #1;
        check_bool("reset after done clears", code == 6'd32 && !done && en);
        check_case("after done", 33.4, -0.7);

        // done time and vcm_fast length on a clean run
        begin
            realtime released, fast_end, done_at, first_trial;
            true_code = 30.2;
            offset    = 0.0;
            reset_pulse();
            released = $realtime;
            @(negedge vcm_fast) fast_end = $realtime;
            // smp rises during the settle periods, so the first decision is found by arm, which
            // closes its run window
            @(posedge arm) first_trial = $realtime - 3.0 * PERIOD;
            fork
                @(posedge done) done_at = $realtime;
                #(DONE_LIMIT * PERIOD) done_at = $realtime;
            join_any
            disable fork;
            $display("after reset release: vcm_fast low at %.1f, first trial at %.1f, done at %.1f periods",
                     (fast_end - released) / PERIOD, (first_trial - released) / PERIOD,
                     (done_at - released) / PERIOD);
            check_bool("done time", done && done_at - released <= DONE_LIMIT * PERIOD);
            check_bool("vcm_fast length", fast_end - released >= 16 * PERIOD
                                          && fast_end - released < 17 * PERIOD);
            check_bool("settle length", first_trial - released >= 20 * PERIOD
                                        && first_trial - released < 21 * PERIOD);
        end

        if (violations != 0) $display("%0d protocol violations", violations);
        check_bool("protocol monitor", violations == 0);

        // run with vvp -N, which turns $stop into an exit with status 1
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $stop(0);
        $finish(0);
    end

endmodule
