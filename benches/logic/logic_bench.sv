// -----------------------------------------------------------------------------
// logic_bench.sv   self-checking bench of the calibration logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 100.0;

    // stage parameters, written into the model so that the reference knows them
    localparam real VREF     = 0.4;
    localparam real C_F      = 510.0e-15;
    localparam real C_TRIM   = 0.3966e-15;
    localparam real C_SUM    = 353.4e-15;
    localparam real C_COUPLE = 0.15e-15;
    localparam real OTA_GAIN = 1.0e4;
    localparam real TAU_NS   = 2.0;
    localparam real SLEW     = 0.5;
    localparam real T_AMP    = 42.0;

    localparam logic [10:0] RESET_OUTPUTS = {1'b0, 1'b0, 1'b0, 8'd128};

    logic       clk = 1'b1;
    logic       rst_n;
    logic       start = 1'b0;
    logic [6:0] count = 7'd1;
    logic [7:0] trim;
    logic       cal, pol, done;
    logic       dhi, dlo;
    logic       cmp, cmp_model, cmp_bench = 1'b0;
    logic       use_model = 1'b1;
    real        vin = 0.0;
    real        residue;

    assign cmp = use_model ? cmp_model : cmp_bench;

    calibration logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .count (count),
        .trim  (trim),
        .cal   (cal),
        .pol   (pol),
        .done  (done)
    );

    stage_model stage (
        .clk     (clk),
        .trim    (trim),
        .cal     (cal),
        .pol     (pol),
        .vin     (vin),
        .dhi     (dhi),
        .dlo     (dlo),
        .cmp     (cmp_model),
        .residue (residue)
    );

    // clk high is ph1
    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit passed, input string name, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic string outputs_text(input logic [10:0] outputs);
        return $sformatf("trim %0d cal %b pol %b done %b", outputs[7:0], outputs[8], outputs[9], outputs[10]);
    endfunction

    // Every output must move on a falling edge of clk or as rst_n falls.
    realtime clock_fall = -1.0;
    realtime reset_fall = -1.0;
    int      off_edge   = 0;

    always @(negedge clk) clock_fall = $realtime;
    always @(negedge rst_n) reset_fall = $realtime;

    always @(trim or cal or pol or done) begin
        if ($realtime != clock_fall && $realtime != reset_fall) begin
            if (off_edge == 0) $display("outputs moved off an edge at %.3f ns", $realtime);
            off_edge++;
        end
    end

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------

    // Crossings and offsets are in thousandths of a trim step, so that an
    // integer crossing is exact.
    int crossing = 100300;
    int offset   = 0;

    // Per pass, the ones in each decision's comparisons from the bench
    // comparator, or -1 to follow the crossing
    int ones [0:1] = '{-1, -1};

    function automatic int floor_div(input int value, input int divisor);
        if (value >= 0) return value / divisor;
        return -((-value + divisor - 1) / divisor);
    endfunction

    function automatic int clamp_code(input int code);
        if (code < 0) return 0;
        if (code > 255) return 255;
        return code;
    endfunction

    // The offset moves the crossing of pass 0 up and that of pass 1 down.
    // Each pass returns the floor of its crossing within 0 to 255, except
    // that pass 0 stops one code below an integer crossing, because a zero
    // residue is not positive.
    function automatic int pass_code(input bit polarity, input int n);
        bit majority;
        if (ones[polarity] >= 0) begin
            majority = 2 * ((ones[polarity] < n) ? ones[polarity] : n) > n;
            return (majority ^ polarity) ? 255 : 0;
        end
        if (polarity) return clamp_code(floor_div(crossing - offset, 1000));
        return clamp_code(floor_div(crossing + offset - 1, 1000));
    endfunction

    function automatic logic [7:0] final_code(input int first, input int second);
        int code = (first + second + 1) >> 1;
        return code[7:0];
    endfunction

    // Outputs {done, pol, cal, trim} after falling edge e of a wake, where
    // edge 0 is the one that sees start. Each pass holds its first trial for
    // the discarded comparison and n more edges, then n edges a trial.
    function automatic logic [10:0] expected(input int e, input int n, input int first, input int second);
        int   into, decisions, bit_index, code, trial;
        logic polarity;
        if (e > 16 * n + 1) return {1'b1, 1'b0, 1'b0, final_code(first, second)};
        polarity  = (e > 8 * n);
        into      = polarity ? e - (8 * n + 1) : e;
        code      = polarity ? second : first;
        decisions = (into == 0) ? 0 : (into - 1) / n;
        bit_index = 7 - decisions;
        trial     = ((code >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
        return {1'b0, polarity, 1'b1, trial[7:0]};
    endfunction

    function automatic bit within_one_step(input logic [7:0] code);
        int distance = int'(code) * 1000 - crossing;
        return (distance >= -1000) && (distance <= 1000);
    endfunction

    // -------------------------------------------------------------------------
    // Bench comparator
    // -------------------------------------------------------------------------

    // Each trial is taken after a falling edge and its decision appears at
    // delay_ns after the next rising edge (0.5 ns in the model). The first
    // trial after a change of cal or pol gets the wrong answer (a one when
    // ones are counted), so a logic that kept it would be caught.
    real        delay_ns = 0.5;
    int         trial_index = 0;
    logic [7:0] last_trim;
    logic       last_cal, last_pol;

    always @(negedge clk) begin : bench_comparator
        logic cal_sampled, pol_sampled, right, decision;
        int   margin;
        cal_sampled = cal;
        pol_sampled = pol;
        #1;
        if (trim !== last_trim || cal !== last_cal || pol !== last_pol)
            trial_index = (cal !== cal_sampled || pol !== pol_sampled) ? -1 : 0;
        else
            trial_index++;
        last_trim = trim;
        last_cal  = cal;
        last_pol  = pol;

        margin = pol ? int'(trim) * 1000 - crossing + offset : crossing - int'(trim) * 1000 + offset;
        right  = (margin > 0);
        if (cal !== 1'b1)
            decision = 1'b0;
        else if (ones[pol] >= 0)
            decision = (trial_index < 0) || (trial_index < ones[pol]);
        else
            decision = (trial_index < 0) ? !right : right;
        cmp_bench <= #(PERIOD / 2 - 1.0 + delay_ns) decision;
    end

    // -------------------------------------------------------------------------
    // Stage model set-up
    // -------------------------------------------------------------------------

    // Residue per trim step in calibration, from the charge balance with
    // the flat OTA gain and linear settling
    function automatic real step_volts(input real c_s);
        real c_total = c_s + C_F + C_SUM + C_COUPLE;
        return VREF * C_TRIM / (C_F + C_COUPLE + c_total / OTA_GAIN) * (1.0 - $exp(-T_AMP / TAU_NS));
    endfunction

    task automatic stage_defaults();
        for (int k = 0; k < 8; k++) stage.c_trim[k] = C_TRIM * (1 << k);
        stage.vref        = VREF;
        stage.c_f         = C_F;
        stage.c_sum       = C_SUM;
        stage.c_couple    = C_COUPLE;
        stage.ota_gain    = OTA_GAIN;
        stage.ota_points  = 0;
        stage.tau_ns      = TAU_NS;
        stage.slew        = SLEW;
        stage.t_amp       = T_AMP;
        stage.t_latch     = T_AMP;
        stage.offset_high = 0.0;
        stage.offset_low  = 0.0;
    endtask

    // Cs sets the crossing, the zero comparator's offset shifts it, and the
    // latch noise is given in trim steps.
    task automatic use_stage(input int crossing_milli, input int offset_milli, input real noise_steps);
        real c_s = C_F - crossing_milli / 1000.0 * C_TRIM;
        real step = step_volts(c_s);
        crossing = crossing_milli;
        offset   = offset_milli;
        ones     = '{-1, -1};
        stage.c_s           = c_s;
        stage.offset_zero   = offset_milli / 1000.0 * step;
        stage.noise_sample  = 0.0;
        stage.noise_amplify = 0.0;
        stage.noise_latch   = noise_steps * step;
        stage.seed          = 11;
        use_model = 1'b1;
    endtask

    task automatic use_comparator(input int crossing_milli, input int offset_milli, input int ones_first,
                                  input int ones_second, input real delay);
        crossing  = crossing_milli;
        offset    = offset_milli;
        ones      = '{ones_first, ones_second};
        delay_ns  = delay;
        use_model = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Wakes
    // -------------------------------------------------------------------------

    // rst_n low for two falling edges, released mid-cycle
    task automatic sleep();
        @(posedge clk);
        #20;
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(negedge clk);
        #20;
        rst_n = 1'b1;
    endtask

    // start rises between edges, and every falling edge up to extra edges
    // past done is compared with the reference. start stays high.
    task automatic wake(input string name, input int count_value, input bit check_sequence, input int extra,
                        output logic [7:0] code);
        int          n      = (count_value == 0) ? 1 : count_value;
        int          first  = pass_code(1'b0, n);
        int          second = pass_code(1'b1, n);
        int          last   = 16 * n + 2 + extra;
        logic [10:0] outputs, wanted;
        string       mismatch = "";

        count = count_value[6:0];
        @(posedge clk);
        #10;
        start = 1'b1;
        for (int e = 0; e <= last; e++) begin
            @(negedge clk);
            #2;
            outputs = {done, pol, cal, trim};
            wanted  = expected(e, n, first, second);
            if (outputs !== wanted && mismatch == "")
                mismatch = $sformatf("after edge %0d %s, expected %s", e, outputs_text(outputs), outputs_text(wanted));
        end
        if (check_sequence) check(mismatch == "", {name, " sequence"}, mismatch);
        code = trim;
    endtask

    // A full wake from sleep whose code must equal the reference's
    task automatic search(input string name, input int count_value, input bit one_step);
        logic [7:0] code, wanted;
        int         n = (count_value == 0) ? 1 : count_value;
        sleep();
        wake(name, count_value, 1'b1, 3, code);
        start = 1'b0;
        wanted = final_code(pass_code(1'b0, n), pass_code(1'b1, n));
        check(code === wanted, {name, " code"}, $sformatf("code %0d, expected %0d", code, wanted));
        if (one_step)
            check(within_one_step(code), {name, " within one step"},
                  $sformatf("code %0d, crossing %.3f", code, crossing / 1000.0));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // Fractional crossings on the model, both passes end at its floor.
    // Integer crossings on the bench comparator, where the residue at the
    // crossing is exactly zero and the passes end one code apart.
    task automatic crossings();
        int fractional [10] = '{100300, 100500, 100990, 400, 1700, 37250, 127500, 128600, 200750, 254600};
        int exact [3]      = '{100000, 0, 255000};
        foreach (fractional[k]) begin
            use_stage(fractional[k], 0, 0.0);
            search($sformatf("crossing %.3f", fractional[k] / 1000.0), 1, 1'b1);
        end
        foreach (exact[k]) begin
            use_comparator(exact[k], 0, -1, -1, 0.5);
            search($sformatf("integer crossing %.3f", exact[k] / 1000.0), 1, 1'b1);
        end
        use_stage(100300, 0, 0.0);
        search("crossing 100.300 count 64", 64, 1'b1);
        use_stage(200750, 0, 0.0);
        search("crossing 200.750 count 64", 64, 1'b1);
    endtask

    // Offsets in steps, on the model. The mean cancels them while both
    // passes stay within the code range, and not once one saturates.
    task automatic offsets();
        int centre [8] = '{100300, 100300, 100300, 100300, 127600, 127600, 60400, 190600};
        int shift  [8] = '{500, -500, 12350, -12350, 127200, -127200, 80300, -80300};
        foreach (centre[k]) begin
            use_stage(centre[k], shift[k], 0.0);
            search($sformatf("crossing %.3f offset %+.3f", centre[k] / 1000.0, shift[k] / 1000.0), 1, k < 6);
        end
    endtask

    // Crossings beyond both ends of the range saturate without wrapping.
    task automatic ends();
        int beyond [4] = '{-5300, -60700, 262400, 310200};
        foreach (beyond[k]) begin
            use_stage(beyond[k], 0, 0.0);
            search($sformatf("crossing %.3f", beyond[k] / 1000.0), 1, 1'b0);
        end
    endtask

    // 32 ones of 64 is a tie and counts as 0, 33 is a majority. The other
    // pass ends at an even code (100), so that the tied pass's last bit
    // shows in the final code.
    task automatic ties();
        use_comparator(100500, 0, 32, -1, 0.5);
        search("tie in pass 0", 64, 1'b0);
        use_comparator(100500, 0, -1, 32, 0.5);
        search("tie in pass 1", 64, 1'b0);
        use_comparator(100500, 0, 33, -1, 0.5);
        search("majority in pass 0", 64, 1'b0);
        use_comparator(100500, 0, -1, 33, 0.5);
        search("majority in pass 1", 64, 1'b0);
        use_comparator(100500, 0, 32, 32, 0.5);
        search("tie in both passes", 64, 1'b0);
    endtask

    task automatic counts();
        use_stage(100300, 500, 0.0);
        search("count 0", 0, 1'b1);
        search("count 1", 1, 1'b1);
        use_comparator(100500, 0, 2, -1, 0.5);
        search("count 3 two ones", 3, 1'b0);
        use_comparator(100500, 0, 1, -1, 0.5);
        search("count 3 one one", 3, 1'b0);
    endtask

    // The comparator's decision appears 0.5 ns after clk rises (as in the
    // stage) or 1 ns before the next fall. Zero-delay logic has no setup
    // time, so the second converges here and its margin belongs to the
    // timing of the flow. A decision 1 ns after the fall is read one trial
    // late: at count 1 every bit takes the previous trial's comparison and
    // the code is wrong, at count 64 the stale comparison is outvoted.
    task automatic comparator_timing();
        logic [7:0] code;
        use_comparator(100300, 500, -1, -1, 0.5);
        search("decision 0.5 ns after clk rises", 1, 1'b1);
        use_comparator(100300, 500, -1, -1, PERIOD / 2 - 1.0);
        search("decision 1 ns before clk falls", 1, 1'b1);
        use_comparator(100300, 500, -1, -1, PERIOD / 2 + 1.0);
        search("decision 1 ns after clk falls count 64", 64, 1'b1);
        sleep();
        wake("decision 1 ns after clk falls count 1", 1, 1'b0, 3, code);
        start = 1'b0;
        check(code !== final_code(pass_code(1'b0, 1), pass_code(1'b1, 1)),
              "decision 1 ns after clk falls count 1 reads one trial late",
              $sformatf("code %0d equals the right code", code));
        $display("decision 1 ns after clk falls, count 1: code %0d, right code %0d", code,
                 final_code(pass_code(1'b0, 1), pass_code(1'b1, 1)));
    endtask

    // Latch noise of 0.2 steps rms with the crossing half a step from the
    // nearest trials, so every majority of 64 is right.
    task automatic noise();
        use_stage(100500, 0, 0.2);
        search("latch noise 0.2 steps count 64", 64, 1'b1);
    endtask

    // start falls and rises again in each pass and in a discard cycle, then
    // stays high for ten edges past done. Falling and rising again after
    // done is a new wake.
    task automatic restarts();
        logic [7:0] code, first_code;
        use_comparator(100300, 500, -1, -1, 0.5);
        sleep();
        fork
            wake("start during calibration", 4, 1'b1, 10, code);
            begin
                int toggles [4] = '{0, 14, 32, 50};
                int e = -1;
                foreach (toggles[k]) begin
                    while (e < toggles[k]) begin
                        @(negedge clk);
                        e++;
                    end
                    #20 start = 1'b0;
                    @(negedge clk);
                    e++;
                    #20 start = 1'b1;
                end
            end
        join
        first_code = final_code(pass_code(1'b0, 4), pass_code(1'b1, 4));
        check(code === first_code, "start during calibration code",
              $sformatf("code %0d, expected %0d", code, first_code));

        start = 1'b0;
        repeat (3) @(negedge clk);
        #2;
        check({done, pol, cal, trim} === {1'b1, 1'b0, 1'b0, first_code}, "outputs held after done",
              outputs_text({done, pol, cal, trim}));
        use_comparator(37600, -2300, -1, -1, 0.5);
        wake("second start after done", 4, 1'b1, 3, code);
        start = 1'b0;
        check(code === final_code(pass_code(1'b0, 4), pass_code(1'b1, 4)), "second start after done code",
              $sformatf("code %0d, expected %0d", code, final_code(pass_code(1'b0, 4), pass_code(1'b1, 4))));
    endtask

    // rst_n falls mid-cycle after a given edge of a wake at count 4 (-1:
    // idle, before start). Every output must take its reset value at once,
    // hold it through two falling edges, and the next wake must work.
    task automatic reset_in(input string state, input int reset_edge, input bit clock_high);
        logic [7:0] code;
        string      name = {"reset in ", state};
        use_comparator(100300, 500, -1, -1, 0.5);
        count = 7'd4;
        sleep();
        if (reset_edge >= 0) begin
            @(posedge clk);
            #10 start = 1'b1;
            repeat (reset_edge + 1) @(negedge clk);
        end else begin
            repeat (3) @(negedge clk);
        end
        if (clock_high) @(posedge clk);
        #20;
        rst_n = 1'b0;
        start = 1'b0;
        #0.1;
        check({done, pol, cal, trim} === RESET_OUTPUTS, {name, " outputs at once"},
              outputs_text({done, pol, cal, trim}));
        repeat (2) @(negedge clk);
        #2;
        check({done, pol, cal, trim} === RESET_OUTPUTS, {name, " outputs held"},
              outputs_text({done, pol, cal, trim}));
        #20 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #2;
        check({done, pol, cal, trim} === RESET_OUTPUTS, {name, " idle after release"},
              outputs_text({done, pol, cal, trim}));

        use_comparator(37600, -2300, -1, -1, 0.5);
        wake({name, " next wake"}, 4, 1'b1, 3, code);
        start = 1'b0;
        check(code === final_code(pass_code(1'b0, 4), pass_code(1'b1, 4)), {name, " next wake code"},
              $sformatf("code %0d, expected %0d", code, final_code(pass_code(1'b0, 4), pass_code(1'b1, 4))));
    endtask

    task automatic resets();
        reset_in("idle", -1, 1'b0);
        reset_in("discard of pass 0", 0, 1'b1);
        reset_in("compare of pass 0", 15, 1'b0);
        reset_in("discard of pass 1", 33, 1'b1);
        reset_in("compare of pass 1", 55, 1'b0);
        reset_in("finished", 68, 1'b1);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        // rst_n falls from x, and the model's own defaults are in place
        #1;
        rst_n = 1'b0;
        stage_defaults();

        crossings();
        offsets();
        ends();
        ties();
        counts();
        comparator_timing();
        noise();
        restarts();
        resets();

        check(off_edge == 0, "outputs move only at edges", $sformatf("%0d changes off an edge", off_edge));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end");
        $finish;
    end

endmodule
