// -----------------------------------------------------------------------------
// labsqd.sv
// Real-number model of the labsqd power detector
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module labsqd_model #(
    parameter int STEP_PS = 100
) (
    input  real  rf_dbm,
    input  real  vref,
    // VDD stays a port of the cell; no equation of the model reads it
    /* verilator lint_off UNUSEDSIGNAL */
    input  real  vdd,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic pd,
    output real  out
);

    // ---------------------------------------------------------------- constants
    localparam real PI        = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real NO_INPUT  = -150.0;

    // ---------------------------------------------------------------- parameters of one corner
    // Loaded from the file named by +params=, one 'name value' pair a line
    real temp_c;         // C
    real rs;             // Ohm, source resistance of the port
    real eta;            // junction voltage squared over 2*rs*P
    real nf;             // junction ideality
    real ic;             // A, quiescent collector current of the detector array
    real rl;             // Ohm, load resistor
    real g;              // PMOS conductance at the quiescent point, over 1/rl
    real n;              // PMOS subthreshold slope factor
    real f_hold;         // Hz, hold pole at the quiescent point
    real gain;           // differential gain of the amplifier
    real offset;         // V, zero-input output less vref
    real out_low;        // V, lowest output
    real f_amp;          // Hz, closed-loop pole of the amplifier
    real noise_white;    // V/rtHz at the output
    real noise_corner;   // Hz, 1/f corner of the output noise

    task automatic load_parameters();
        string  path;
        string  name;
        real    value;
        integer file;
        integer count;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "labsqd_model: no +params= file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "labsqd_model: cannot open %s", path);
        count = 0;
        while ($fscanf(file, "%s %e\n", name, value) == 2) begin
            case (name)
                "temp_c":       temp_c       = value;
                "rs":           rs           = value;
                "eta":          eta          = value;
                "nf":           nf           = value;
                "ic":           ic           = value;
                "rl":           rl           = value;
                "g":            g            = value;
                "n":            n            = value;
                "f_hold":       f_hold       = value;
                "gain":         gain         = value;
                "offset":       offset       = value;
                "out_low":      out_low      = value;
                "f_amp":        f_amp        = value;
                "noise_white":  noise_white  = value;
                "noise_corner": noise_corner = value;
                default:        $fatal(1, "labsqd_model: unknown parameter %s", name);
            endcase
            count++;
        end
        $fclose(file);
        if (count != 15) $fatal(1, "labsqd_model: %0d of 15 parameters in %s", count, path);
    endtask

    // ---------------------------------------------------------------- transfer
    function automatic real thermal_voltage();
        return BOLTZMANN * (temp_c + 273.15) / CHARGE;
    endfunction

    function automatic real power_watt(real dbm);
        return (dbm < NO_INPUT) ? 0.0 : $pow(10.0, (dbm - 30.0) / 10.0);
    endfunction

    // Modified Bessel function I0 by its power series
    function automatic real bessel_i0(real x);
        real term;
        real sum;
        term = 1.0;
        sum  = 1.0;
        for (int k = 1; k < 60; k++) begin
            term = term * (x / (2.0 * k)) * (x / (2.0 * k));
            sum  = sum + term;
        end
        return sum;
    endfunction

    // Junction drive x = Vj/(nf*VT), with Vj^2 = eta * 2*rs*P
    function automatic real drive(real dbm);
        return $sqrt(2.0 * eta * rs * power_watt(dbm)) / (nf * thermal_voltage());
    endfunction

    // Rectified current of the detector array
    function automatic real rectified(real dbm);
        return ic * (bessel_i0(drive(dbm)) - 1.0);
    endfunction

    // Load current at a collector drop v below the quiescent point
    function automatic real load_current(real v);
        real unit;
        unit = n * thermal_voltage();
        return (unit / rl) * (v / unit + g * ($exp(v / unit) - 1.0));
    endfunction

    function automatic real load_conductance(real v);
        real unit;
        unit = n * thermal_voltage();
        return (1.0 + g * $exp(v / unit)) / rl;
    endfunction

    // Solves u + g*(exp(u) - 1) = i for the settled collector drop
    function automatic real collector(real current);
        real unit;
        real i;
        real u;
        unit = n * thermal_voltage();
        i = current * rl / unit;
        u = (i < 1.0) ? i / (1.0 + g) : $ln(1.0 + i / (1.0 + g));
        for (int k = 0; k < 100; k++)
            u = u - (u + g * ($exp(u) - 1.0) - i) / (1.0 + g * $exp(u));
        return u * unit;
    endfunction

    function automatic real amplifier(real v);
        real level;
        level = vref + offset - gain * v;
        return (level < out_low) ? out_low : level;
    endfunction

    function automatic real transfer(real dbm);
        return amplifier(collector(rectified(dbm)));
    endfunction

    // ---------------------------------------------------------------- noise
    // Output noise density in V/rtHz, white and 1/f, through the amplifier pole
    function automatic real noise_density(real frequency);
        real shaped;
        shaped = noise_white * noise_white * (1.0 + noise_corner / frequency);
        return $sqrt(shaped / (1.0 + (frequency / f_amp) * (frequency / f_amp)));
    endfunction

    // ---------------------------------------------------------------- settling
    // The hold node integrates the rectified current against the load, and the
    // amplifier follows it through one pole. Backward Euler keeps the hold
    // node stable where the compressed load's time constant falls below a step.
    real hold_capacitance;
    real step;
    real drop;
    real follow;

    function automatic real hold_step(real v_old, real current);
        real v;
        v = v_old;
        for (int k = 0; k < 50; k++)
            v = v - (hold_capacitance * (v - v_old) / step + load_current(v) - current)
                    / (hold_capacitance / step + load_conductance(v));
        return v;
    endfunction

    initial begin
        load_parameters();
        step             = STEP_PS * 1e-12;
        hold_capacitance = (1.0 + g) / (2.0 * PI * f_hold * rl);
        follow           = 1.0 - $exp(-2.0 * PI * f_amp * step);
        drop             = 0.0;
        out              = vref + offset;
    end

    always #(STEP_PS) begin
        // The gain network leads OUT back to VREF in power-down. The short
        // pull toward VSS on entry is not modelled.
        if (pd) begin
            drop = 0.0;
            out  = vref;
        end else begin
            drop = hold_step(drop, rectified(rf_dbm));
            out  = out + follow * (amplifier(drop) - out);
        end
    end

endmodule
