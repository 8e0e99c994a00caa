// -----------------------------------------------------------------------------
// stage_bench.sv   wakes and sine conversion of the stage model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Plusargs: +params=FILE (stage model), +mode=wakes|sine, +wakes=N,
// +count=N, +seed=N (first wake's seed, then one more a wake), +noise=0|1,
// and for sine +samples=N +cycles=M +amplitude=V.
module stage_bench;

    localparam real PERIOD = 100.0;
    localparam real VREF   = 0.4;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [6:0] count;
    logic [7:0] trim;
    logic       cal, pol, done;
    logic       dhi, dlo, cmp;
    real        vin = 0.0;
    real        residue;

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
        .cmp     (cmp),
        .residue (residue)
    );

    // clk high is ph1, the sample phase
    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Noise on and off
    // -------------------------------------------------------------------------

    real noise_sample, noise_amplify, noise_output, noise_latch;

    task automatic quiet();
        stage.noise_sample  = 0.0;
        stage.noise_amplify = 0.0;
        stage.noise_output  = 0.0;
        stage.noise_latch   = 0.0;
    endtask

    task automatic noisy();
        stage.noise_sample  = noise_sample;
        stage.noise_amplify = noise_amplify;
        stage.noise_output  = noise_output;
        stage.noise_latch   = noise_latch;
    endtask

    // -------------------------------------------------------------------------
    // Pass codes
    // -------------------------------------------------------------------------

    // A pass ends at the last comparison of its last bit, where the logic's
    // decided code is that pass's result.
    integer pass_code [0:1];

    always @(negedge clk)
        if (cal && logic_core.mask == 8'd1 && logic_core.last_comparison)
            pass_code[pol] = logic_core.decided;

    // -------------------------------------------------------------------------
    // One wake: reset, search, then the eight known levels of the gain fit
    // -------------------------------------------------------------------------

    // The search takes 2 (8 count + 1) cycles after start.
    task automatic wake(input integer number, input integer seed, input bit with_noise);
        integer cycles, limit;
        integer decision;
        stage.seed = seed;
        if (with_noise) noisy(); else quiet();

        @(posedge clk);
        rst_n = 1'b0;
        start = 1'b0;
        vin   = 0.0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        start = 1'b1;

        limit  = 2 * (8 * ((count == 0) ? 1 : count) + 1) + 8;
        cycles = 0;
        while (!done) begin
            @(posedge clk);
            cycles++;
            if (cycles > limit) $fatal(1, "wake %0d: no done after %0d cycles", number, limit);
        end
        start = 1'b0;
        $display("wake %0d code %0d cycles %0d pass0 %0d pass1 %0d", number, trim, cycles,
                 pass_code[0], pass_code[1]);

        // The sample taken as done rose belongs to the calibration, so one
        // cycle passes before the first level.
        quiet();
        @(posedge clk);
        for (int level = 0; level < 8; level++) begin
            vin = -0.35 + 0.1 * level;
            @(posedge clk);
            decision = dhi ? 1 : (dlo ? 0 : -1);
            $display("fit %0d %.9f %.9f %0d", number, vin, residue, decision);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sine conversion with ideal later stages
    // -------------------------------------------------------------------------

    // The later stages resolve the residue to 9 bits over +-Vref, so the
    // whole converter has 10 bits. The estimate is (d Vref + level) / 2.
    task automatic convert(input integer samples, input integer cycles, input real amplitude);
        real    lsb = 2.0 * VREF / 512.0;
        real    level, phase;
        integer step, decision;
        noisy();
        @(posedge clk);
        for (int n = 0; n < samples + 1; n++) begin
            phase = 6.283185307179586 * cycles * n / samples;
            if (n > 0) begin
                decision = dhi ? 1 : (dlo ? 0 : -1);
                step = $rtoi($floor(residue / lsb));
                if (step < -256) step = -256;
                if (step > 255) step = 255;
                level = (step + 0.5) * lsb;
                $display("sample %0d %.9f", n - 1, (decision * VREF + level) / 2.0);
            end
            vin = amplitude * $sin(phase);
            @(posedge clk);
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        reg [8*16:1] mode;
        integer wakes, seed, noise, samples, cycles, count_value;
        real    amplitude;

        if (!$value$plusargs("mode=%s", mode)) mode = "wakes";
        if (!$value$plusargs("wakes=%d", wakes)) wakes = 1;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise=%d", noise)) noise = 0;
        if (!$value$plusargs("count=%d", count_value)) count_value = 64;
        count = count_value[6:0];

        // the model reads its parameter file at time 0
        #1;
        noise_sample  = stage.noise_sample;
        noise_amplify = stage.noise_amplify;
        noise_output  = stage.noise_output;
        noise_latch   = stage.noise_latch;

        if (mode == "wakes") begin
            for (int number = 0; number < wakes; number++)
                wake(number, seed + number, noise != 0);
        end else if (mode == "sine") begin
            if (!$value$plusargs("samples=%d", samples)) samples = 4096;
            if (!$value$plusargs("cycles=%d", cycles)) cycles = 419;
            if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.356;
            wake(0, seed, noise != 0);
            convert(samples, cycles, amplitude);
        end else begin
            $fatal(1, "unknown mode %s", mode);
        end
        $display("end");
        $finish;
    end

endmodule
