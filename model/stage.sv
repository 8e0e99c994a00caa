// -----------------------------------------------------------------------------
// stage.sv   real-number model of the MDAC stage
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_model (
    input  logic       clk,
    input  logic [7:0] trim,
    input  logic       cal,
    input  logic       pol,
    input  real        vin,
    output logic       dhi,
    output logic       dlo,
    output logic       cmp,
    output real        residue
);

    // -------------------------------------------------------------------------
    // Parameters of one corner
    // -------------------------------------------------------------------------

    // references, V
    real vref = 0.4;

    // capacitors per side, F
    real c_s      = 460.0e-15;  // Cs without trim
    real c_f      = 510.0e-15;  // Cf
    real c_trim [0:7];          // trim bits, as they reach the summing node
    real c_sum    = 350.0e-15;  // rest of the summing node (OTA input, trim array, switches, wiring)
    real c_couple = 0.15e-15;   // output to summing node

    // OTA, differential: output against the input it needs, in rising output
    // order. With no table the gain is ota_gain at every swing.
    real ota_gain = 1.0e4;
    real ota_out [0:255];
    real ota_in  [0:255];
    integer ota_points = 0;

    // amplify settling
    real tau_ns  = 2.0;   // closed-loop time constant
    real slew    = 0.5;   // differential slew rate, V/ns
    real remainder = 0.0; // V still owed at t_amp after a full DAC step, beyond the pole
    real t_amp   = 42.0;  // residue taken this long after ph2 rises, ns
    real t_latch = 42.0;  // zero latch clocked this long after ph2 rises, ns
    real remainder_latch = 0.0;  // as remainder, at t_latch
    real residue_cal = 0.0;      // calibration residue at t_latch beyond the charge balance, at d = +1

    // offsets, V, referred to where they act
    real offset_high = 0.0;  // sub-ADC at +Vref/4, input
    real offset_low  = 0.0;  // sub-ADC at -Vref/4, input
    real offset_zero = 0.0;  // preamp and zero comparator, residue
    real threshold_pol0 = 0.0;  // residue that the zero comparison reads as zero, pol 0
    real threshold_pol1 = 0.0;  // the same, pol 1

    // noise, V rms at the residue
    real noise_sample  = 0.0;  // sampled kT/C
    real noise_amplify = 0.0;  // OTA in amplify, in the comparator band
    real noise_output  = 0.0;  // OTA in amplify, in the closed loop's band
    real noise_latch   = 0.0;  // preamp and latch
    integer seed = 1;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    // One "name value" a line; "ota_point OUT IN" adds a point of the OTA
    // table. An unknown name stops the run.
    // Icarus reads names into vectors, not strings, so names are vectors of
    // up to 32 characters throughout.
    task automatic load(input [8*256:1] path);
        integer       file, status;
        reg [8*32:1]  name;
        real          value, other;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "stage_model: cannot open %s", path);
        ota_points = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%s", name);
            if (status == 1) begin
                if (name == "ota_point") begin
                    status = $fscanf(file, "%f %f", value, other);
                    if (status != 2) $fatal(1, "stage_model: bad ota_point in %s", path);
                    ota_out[ota_points] = value;
                    ota_in[ota_points]  = other;
                    ota_points = ota_points + 1;
                end else begin
                    status = $fscanf(file, "%f", value);
                    if (status != 1) $fatal(1, "stage_model: no value for %s in %s", name, path);
                    set(name, value);
                end
            end
        end
        $fclose(file);
    endtask

    task automatic set(input [8*32:1] name, input real value);
        case (name)
            "vref":          vref          = value;
            "c_s":           c_s           = value;
            "c_f":           c_f           = value;
            "c_trim0":       c_trim[0]     = value;
            "c_trim1":       c_trim[1]     = value;
            "c_trim2":       c_trim[2]     = value;
            "c_trim3":       c_trim[3]     = value;
            "c_trim4":       c_trim[4]     = value;
            "c_trim5":       c_trim[5]     = value;
            "c_trim6":       c_trim[6]     = value;
            "c_trim7":       c_trim[7]     = value;
            "c_sum":         c_sum         = value;
            "c_couple":      c_couple      = value;
            "ota_gain":      ota_gain      = value;
            "tau_ns":        tau_ns        = value;
            "slew":          slew          = value;
            "remainder":     remainder     = value;
            "t_amp":         t_amp         = value;
            "t_latch":       t_latch       = value;
            "remainder_latch": remainder_latch = value;
            "residue_cal":   residue_cal   = value;
            "offset_high":   offset_high   = value;
            "offset_low":    offset_low    = value;
            "offset_zero":   offset_zero   = value;
            "threshold_pol0": threshold_pol0 = value;
            "threshold_pol1": threshold_pol1 = value;
            "noise_sample":  noise_sample  = value;
            "noise_amplify": noise_amplify = value;
            "noise_output":  noise_output  = value;
            "noise_latch":   noise_latch   = value;
            default: $fatal(1, "stage_model: unknown parameter %s", name);
        endcase
    endtask

    integer trials = 0;

    initial begin
        reg [8*256:1] path;
        for (int k = 0; k < 8; k++) c_trim[k] = 0.4e-15 * (1 << k);
        if ($value$plusargs("params=%s", path)) load(path);
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("trials=%d", trials)) ;
    end

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    // Gaussian draw by Box-Muller from the seeded generator
    function automatic real gauss(input real sigma);
        real u1, u2;
        if (sigma == 0.0) return 0.0;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Differential input the OTA needs for a differential output out, from
    // the table by linear interpolation, or from the flat gain. The stage
    // wires the OTA so that its output falls as the summing node rises.
    function automatic real ota_input(input real out);
        int k, low, high, middle;
        if (ota_points < 2) return -out / ota_gain;
        if (-out <= ota_out[0]) return ota_in[0] + (-out - ota_out[0]) / ota_gain;
        if (-out >= ota_out[ota_points - 1])
            return ota_in[ota_points - 1] + (-out - ota_out[ota_points - 1]) / ota_gain;
        low = 0;
        high = ota_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (ota_out[middle] < -out) low = middle; else high = middle;
        end
        k = low;
        return ota_in[k] + (ota_in[k + 1] - ota_in[k]) * (-out - ota_out[k]) / (ota_out[k + 1] - ota_out[k]);
    endfunction

    // Charge balance of the summing node between the end of sampling and
    // amplify, with every voltage differential:
    //   (Cf + Cc) out = Cf vf - Cs dvs - sum(Ck dvk) + Ctotal x(out)
    // where vf is what Cf sampled, dvs and dvk the steps of the Cs and trim
    // bottom plates, Ck the trim bits' capacitances at the summing node, and
    // x(out) the OTA input. Every trim capacitor stays connected whatever
    // the code, so Ctotal does not depend on it. Solved by fixed-point
    // iteration, which converges because Ctotal / (A Cf) is small.
    function automatic real settle_final(input real charge, input real c_total);
        real out = charge / (c_f + c_couple);
        real last;
        for (int iteration = 0; iteration < 20; iteration++) begin
            last = out;
            out = (charge + c_total * ota_input(out)) / (c_f + c_couple);
            if (out - last < 1.0e-9 && last - out < 1.0e-9) break;
        end
        return out;
    endfunction

    // Slewing at the rate slew until the step left is slew tau, then a
    // single pole. The outputs start shorted, at zero.
    function automatic real settle_at(input real final_value, input real t);
        real step = (final_value < 0.0) ? -final_value : final_value;
        real sign = (final_value < 0.0) ? -1.0 : 1.0;
        real linear = slew * tau_ns;
        real t_slew;
        if (step <= linear) return final_value * (1.0 - $exp(-t / tau_ns));
        t_slew = (step - linear) / slew;
        if (t < t_slew) return sign * slew * t;
        return final_value - sign * linear * $exp(-(t - t_slew) / tau_ns);
    endfunction

    // -------------------------------------------------------------------------
    // Cycle
    // -------------------------------------------------------------------------

    // Sampled at the end of ph1 (falling clk), before the logic's new cal,
    // pol and trim take effect; they act in the amplify phase that follows.
    real    sampled, v_f, v_s;
    real    v_bit [0:7];
    real    held;
    logic   cal_sampled, pol_sampled;
    integer decision;

    always @(negedge clk) begin
        sampled = vin;
        cal_sampled = cal;
        pol_sampled = pol;
        dhi <= (vin > vref / 4.0 + offset_high);
        dlo <= (vin > -vref / 4.0 + offset_low);

        if (cal) begin
            v_f = pol ? -vref : vref;
            v_s = 0.0;
            for (int k = 0; k < 8; k++) v_bit[k] = 0.0;
        end else begin
            v_f = sampled;
            v_s = sampled;
            for (int k = 0; k < 8; k++) v_bit[k] = trim[k] ? sampled : 0.0;
        end

        #1;
        amplify();
    end

    task automatic amplify();
        real dac, charge, c_total, final_value, step;
        if (cal)
            dac = pol ? -vref : vref;
        else if (dhi)
            dac = vref;
        else if (dlo)
            dac = 0.0;
        else
            dac = -vref;

        charge = c_f * v_f - c_s * (dac - v_s);
        for (int k = 0; k < 8; k++) begin
            step = (trim[k] ? dac : 0.0) - v_bit[k];
            charge -= c_trim[k] * step;
        end
        c_total = c_s + c_f + c_sum + c_couple;

        // What the boost loops still owe at t_amp goes with the DAC step,
        // not with the residue, so it moves the fit's DAC term, not its gain.
        final_value = settle_final(charge, c_total) + gauss(noise_sample);
        residue = settle_at(final_value, t_amp) + remainder * dac / vref + gauss(noise_output);
        held = settle_at(final_value, t_latch) + remainder_latch * dac / vref;
        if (cal) held += residue_cal * dac / vref;

        // a trial whose sample was taken in the same mode
        if (trials != 0 && cal && cal_sampled && pol == pol_sampled)
            $display("trial %0d %0d %.9e", pol, trim, held);
    endtask

    // The zero comparator latches as ph2 falls, just after clk rises, on
    // the residue at t_latch.
    always @(posedge clk) begin
        #0.5;
        cmp <= (held + offset_zero - (pol ? threshold_pol1 : threshold_pol0)
                + gauss(noise_amplify) + gauss(noise_latch) > 0.0);
    end

    initial begin
        cmp     = 1'b0;
        dhi     = 1'b0;
        dlo     = 1'b0;
        residue = 0.0;
        held    = 0.0;
    end

endmodule
