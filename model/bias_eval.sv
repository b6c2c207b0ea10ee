// evaluates the model at one corner for scripts/model.tcl
// bias_parameters.svh holds the corner's fitted parameter overrides.
module bias_eval;

    real temp, vdd;
    logic [3:0] trim_v, trim_i;
    real vref, iref, iout0, iout1, iout2, iout3, icopy, vatest;
    real vref_target, iout_target, best;
    integer own_v, own_i;
    real reference_current, drift, vref_low, vref_high, vref_nominal;
    integer code_v, code_i, n;
    real compared[0:2] = '{-40.0, 27.0, 125.0};

    bias_model #(
`include "bias_parameters.svh"
    ) dut (
        .temp(temp), .vdd(vdd), .trim_v(trim_v), .trim_i(trim_i),
        .test_en(1'b0), .test_sel(1'b0),
        .vref(vref), .iref(iref), .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3),
        .icopy(icopy), .vatest(vatest)
    );

    task automatic settle_at(input real t);
        temp = t;
        #1;
        if (vref != vref || iout0 != iout0)
            $fatal(1, "bias_eval: model output is not a number at %0.1f C", t);
    endtask

    initial begin
        if (!$value$plusargs("trim_v=%d", code_v) || !$value$plusargs("trim_i=%d", code_i)
                || !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref_target=%f", vref_target)
                || !$value$plusargs("iout_target=%f", iout_target))
            $fatal(1, "bias_eval: +trim_v, +trim_i, +vdd, +vref_target and +iout_target are required");
        if (code_v < 0 || code_v > 15 || code_i < 0 || code_i > 15)
            $fatal(1, "bias_eval: trim codes must lie in 0..15");

        // the model's own search at 27 C, as the tester does it
        // The pin reads VREF through the 1 Mohm isolator into the 1 Gohm voltmeter.
        trim_i = 4'd8;
        best = 1.0e9;
        for (n = 0; n < 16; n = n + 1) begin
            trim_v = n;
            settle_at(27.0);
            if ($abs(vref * 1.0e9 / (1.0e9 + 1.0e6) - vref_target) < best) begin
                best = $abs(vref * 1.0e9 / (1.0e9 + 1.0e6) - vref_target);
                own_v = n;
            end
        end
        trim_v = own_v;
        best = 1.0e9;
        for (n = 0; n < 16; n = n + 1) begin
            trim_i = n;
            settle_at(27.0);
            if ($abs(iout0 - iout_target) < best) begin
                best = $abs(iout0 - iout_target);
                own_i = n;
            end
        end
        $display("model_trim_v_code = %0d", own_v);
        $display("model_trim_i_code = %0d", own_i);

        // the transistors' codes from here on
        trim_v = code_v;
        trim_i = code_i;

        // the compared temperatures
        for (n = 0; n < 3; n = n + 1) begin
            settle_at(compared[n]);
            $display("point %0.1f %0.9e %0.9e", temp, vref, iout0);
        end

        // own predictions over -40 to 125 C in 0.5 C steps
        settle_at(27.0);
        reference_current = iout0;
        vref_nominal = vref;
        drift = 0.0;
        vref_low = vref;
        vref_high = vref;
        for (n = 0; n <= 330; n = n + 1) begin
            settle_at(-40.0 + 0.5 * n);
            if (iout0 / reference_current - 1.0 > drift)
                drift = iout0 / reference_current - 1.0;
            if (1.0 - iout0 / reference_current > drift)
                drift = 1.0 - iout0 / reference_current;
            if (vref < vref_low) vref_low = vref;
            if (vref > vref_high) vref_high = vref;
        end
        $display("iout_drift_pct = %0.4f", 100.0 * drift);
        $display("vref_tc_ppm = %0.3f", 1.0e6 * (vref_high - vref_low) / (vref_nominal * 165.0));
        $finish;
    end

endmodule
