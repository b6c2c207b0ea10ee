module bias_model_tb;

    real temp, vdd;
    logic [3:0] trim_v, trim_i;
    logic test_en, test_sel;
    real vref, iref, iout0, iout1, iout2, iout3, icopy, vatest;
    real last, low, mid, high;
    integer code, errors, checks, t, s;

    bias_model dut (
        .temp(temp), .vdd(vdd), .trim_v(trim_v), .trim_i(trim_i),
        .test_en(test_en), .test_sel(test_sel),
        .vref(vref), .iref(iref), .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3),
        .icopy(icopy), .vatest(vatest)
    );

    function automatic bit bad(input real value);
        // NaN compares unequal to itself; infinity and unknowns fail the range
        return value != value || value > 1.0e3 || value < -1.0e3;
    endfunction

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            errors = errors + 1;
            $display("FAIL %s (temp %0.1f C, vdd %0.2f V, trim_v %0d, trim_i %0d)", what, temp, vdd, trim_v, trim_i);
        end
    endtask

    task automatic apply(input real t_c, input real supply, input integer code_v, input integer code_i);
        temp = t_c;
        vdd = supply;
        trim_v = code_v;
        trim_i = code_i;
        #1;
        check(!bad(vref) && !bad(iref) && !bad(iout0) && !bad(iout1) && !bad(iout2) && !bad(iout3)
              && !bad(icopy) && !bad(vatest), "output is a number");
        check(vref > 0.9 && vref < 1.2, "vref within 0.9 to 1.2 V");
        check(iout0 > 10.0e-6 && iout0 < 30.0e-6, "output within 10 to 30 uA");
        check(iout0 == iout1 && iout1 == iout2 && iout2 == iout3, "outputs equal");
    endtask

    function automatic real sign(input real value);
        return value > 0.0 ? 1.0 : (value < 0.0 ? -1.0 : 0.0);
    endfunction

    initial begin
        errors = 0;
        checks = 0;
        test_en = 1'b0;
        test_sel = 1'b0;

        // every code, temperature and supply gives numbers in range
        for (t = -40; t <= 125; t = t + 15)
            for (s = 0; s < 4; s = s + 1)
                for (code = 0; code < 16; code = code + 5)
                    apply(t, 2.7 + 0.3 * s, code, 15 - code);

        // TRIM_V monotonic, in the direction of V0_STEP
        for (t = -40; t <= 125; t = t + 55) begin
            apply(t, 3.3, 0, 8);
            last = vref;
            for (code = 1; code < 16; code = code + 1) begin
                apply(t, 3.3, code, 8);
                check(sign(vref - last) == sign(dut.V0_STEP) && vref != last, "trim_v monotonic");
                last = vref;
            end
        end

        // TRIM_I monotonic, higher code more current
        for (t = -40; t <= 125; t = t + 55) begin
            apply(t, 3.3, 8, 0);
            last = iout0;
            for (code = 1; code < 16; code = code + 1) begin
                apply(t, 3.3, 8, code);
                check(iout0 > last, "trim_i monotonic");
                last = iout0;
            end
        end

        // each temperature term moves VREF with its own sign
        apply(dut.T0 - 1.0, dut.VDD0, 0, 8);
        low = vref;
        apply(dut.T0, dut.VDD0, 0, 8);
        mid = vref;
        apply(dut.T0 + 1.0, dut.VDD0, 0, 8);
        high = vref;
        check(sign(high - low) == sign(dut.S0), "slope at code 0 has the sign of S0");
        check(sign(high - 2.0 * mid + low) == sign(dut.C), "curvature has the sign of C");
        check(dut.C < 0.0, "curvature of a bandgap is negative");
        apply(dut.T0 - 1.0, dut.VDD0, 15, 8);
        low = vref;
        apply(dut.T0 + 1.0, dut.VDD0, 15, 8);
        high = vref;
        check(sign(high - low) == sign(dut.S0 + 15.0 * dut.S_STEP), "slope at code 15 has the sign of S0 + 15 S_STEP");

        // supply term
        apply(dut.T0, dut.VDD0 - 0.3, 8, 8);
        low = vref;
        apply(dut.T0, dut.VDD0 + 0.3, 8, 8);
        high = vref;
        check(sign(high - low) == sign(dut.L), "supply moves vref with the sign of L");

        // ptat leg raises the reference current with temperature
        check(dut.IP1 > 0.0, "ptat leg rises with temperature");
        apply(dut.T0 - 10.0, dut.VDD0, 8, 8);
        low = iref - vref / ((dut.R_MAIN + 7.0 * dut.R_UNIT) * (1.0 - 10.0 * dut.A1 + 100.0 * dut.A2));
        apply(dut.T0 + 10.0, dut.VDD0, 8, 8);
        high = iref - vref / ((dut.R_MAIN + 7.0 * dut.R_UNIT) * (1.0 + 10.0 * dut.A1 + 100.0 * dut.A2));
        check(high > low, "ptat part of iref rises with temperature");

        // resistor term: iref without the ptat leg follows 1 / rI
        apply(dut.T0 + 20.0, dut.VDD0, 8, 8);
        high = (iref - (dut.IP0 + 20.0 * dut.IP1 + 400.0 * dut.IP2)) / vref;
        apply(dut.T0 - 20.0, dut.VDD0, 8, 8);
        low = (iref - (dut.IP0 - 20.0 * dut.IP1 + 400.0 * dut.IP2)) / vref;
        check(sign(low - high) == sign(dut.A1 * 40.0), "converter conductance falls as rI rises");

        // test access
        apply(27.0, 3.3, 8, 8);
        check(icopy == 0.0 && vatest == 0.0, "normal mode leaves ATEST idle");
        test_en = 1'b1;
        test_sel = 1'b0;
        #1;
        check(vatest == vref && icopy == 0.0, "test_sel 0 routes vref");
        test_sel = 1'b1;
        #1;
        check(icopy == iout0 && vatest == 0.0, "test_sel 1 routes the copy");
        test_en = 1'b0;
        #1;
        check(icopy == 0.0 && vatest == 0.0, "test_en 0 opens both paths");

        if (errors > 0)
            $fatal(1, "bias_model_tb: %0d of %0d checks failed", errors, checks);
        $display("bias_model_tb: %0d checks passed", checks);
        $finish;
    end

endmodule
