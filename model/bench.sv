// -----------------------------------------------------------------------------
// bench.sv
// Level sweep, step and noise of the detector model
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module labsqd_bench;

    localparam real NO_INPUT    = -200.0;
    localparam real STEP_DBM    = -30.0;
    localparam real SETTLE_BAND = 0.01;

    real  rf_dbm;
    real  vref;
    real  vdd;
    logic pd;
    real  out;

    labsqd_model model (.rf_dbm(rf_dbm), .vref(vref), .vdd(vdd), .pd(pd), .out(out));

    function automatic real magnitude(real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // ---------------------------------------------------------------- run
    string  levels_path;
    string  out_path;
    real    hold_ns;
    integer levels;
    integer report;
    real    level;
    real    start;
    real    final_value;
    real    settled_at;
    real    step_start;
    real    frequency;

    initial begin
        if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "bench: no +levels= file");
        if (!$value$plusargs("out=%s", out_path))       $fatal(1, "bench: no +out= file");
        if (!$value$plusargs("hold_ns=%f", hold_ns))    $fatal(1, "bench: no +hold_ns=");
        if (!$value$plusargs("vref=%f", vref))          $fatal(1, "bench: no +vref=");
        if (!$value$plusargs("vdd=%f", vdd))            $fatal(1, "bench: no +vdd=");
        levels = $fopen(levels_path, "r");
        report = $fopen(out_path, "w");
        if (levels == 0 || report == 0) $fatal(1, "bench: cannot open %s or %s", levels_path, out_path);

        // zero input, then each level in turn, each held to its end
        pd     = 1'b0;
        rf_dbm = NO_INPUT;
        #(hold_ns * 1000.0);
        $fdisplay(report, "zero %.9e %.9e", out, model.transfer(rf_dbm));
        while ($fscanf(levels, "%e\n", level) == 1) begin
            rf_dbm = level;
            #(hold_ns * 1000.0);
            $fdisplay(report, "level %.4f %.9e %.9e", level, out, model.transfer(level));
        end
        $fclose(levels);

        // step from zero input to -30 dBm, to within 1% of the change
        rf_dbm = NO_INPUT;
        #(hold_ns * 1000.0);
        start       = out;
        final_value = model.transfer(STEP_DBM);
        rf_dbm      = STEP_DBM;
        step_start  = $realtime;
        settled_at  = step_start;
        repeat (int'(hold_ns * 1000.0 / model.STEP_PS)) begin
            #(model.STEP_PS);
            if (magnitude(out - final_value) > SETTLE_BAND * magnitude(final_value - start)) settled_at = $realtime;
        end
        $fdisplay(report, "settle_ns %.6e", (settled_at - step_start) / 1000.0);

        // output noise density over frequency
        frequency = 1e3;
        while (frequency < 1.01e8) begin
            $fdisplay(report, "noise %.6e %.9e", frequency, model.noise_density(frequency));
            frequency = frequency * $pow(10.0, 0.25);
        end

        $fclose(report);
        $finish;
    end

endmodule
