// Parameters are fitted per corner by scripts/model.tcl from block simulations.
// The defaults are the typical corner's fit (signoff sim signoff/bias.toml model --corner tt).
module bias_model #(
    // reference, VREF(T, VDD, code_v) = V0(code_v) + S(code_v)(T - T0) + C(T - T0)^2 + L(VDD - VDD0)
    parameter real T0 = 27.0,
    parameter real VDD0 = 3.3,
    parameter real V0 = 0.99672,
    parameter real V0_STEP = 6.5044e-3,
    parameter real S0 = -1.5712e-4,
    parameter real S_STEP = 2.2757e-5,
    parameter real C = -1.8380e-7,
    parameter real L = -7.14e-5,

    // converter, rI(code_i, T) = (R_MAIN + R_UNIT (15 - code_i)) (1 + A1 (T - T0) + A2 (T - T0)^2)
    parameter real R_MAIN = 9.5543e4,
    parameter real R_UNIT = 1.9613e3,
    parameter real A1 = 1.6363e-4,
    parameter real A2 = 3.994e-7,

    // ptat leg, I_ptat(T) = IP0 + IP1 (T - T0) + IP2 (T - T0)^2
    parameter real IP0 = 4.9468e-7,
    parameter real IP1 = 1.5915e-9,
    parameter real IP2 = -1.313e-13,

    // output mirror, k_mirror(T) = K0 (1 + K1 (T - T0) + K2 (T - T0)^2)
    parameter real K0 = 1.99090,
    parameter real K1 = 1.470e-5,
    parameter real K2 = -1.631e-8
) (
    input  real        temp,      // junction temperature, C
    input  real        vdd,       // supply, V
    input  logic [3:0] trim_v,
    input  logic [3:0] trim_i,
    input  logic       test_en,
    input  logic       test_sel,
    output real        vref,      // V
    output real        iref,      // A
    output real        iout0,     // A, sunk at each output
    output real        iout1,
    output real        iout2,
    output real        iout3,
    output real        icopy,     // A, sunk at ATEST in copy mode
    output real        vatest     // V, ATEST in VREF mode
);

    real dt, code_v, code_i, ri, iptat, k_mirror, iout;

    always @* begin
        dt = temp - T0;
        code_v = trim_v;
        code_i = trim_i;

        // reference
        vref = V0 + V0_STEP * code_v + (S0 + S_STEP * code_v) * dt + C * dt * dt + L * (vdd - VDD0);

        // converter
        ri = (R_MAIN + R_UNIT * (15.0 - code_i)) * (1.0 + A1 * dt + A2 * dt * dt);
        iptat = IP0 + IP1 * dt + IP2 * dt * dt;
        iref = vref / ri + iptat;

        // outputs and test access
        k_mirror = K0 * (1.0 + K1 * dt + K2 * dt * dt);
        iout = k_mirror * iref;
        iout0 = iout;
        iout1 = iout;
        iout2 = iout;
        iout3 = iout;
        icopy = (test_en && test_sel) ? iout : 0.0;
        vatest = (test_en && !test_sel) ? vref : 0.0;
    end

endmodule
