// ALPIQ channel model
//
// Real-number model of one band-pass channel for chip simulations. It integrates the two
// node equations of the biquad in fixed time steps:
//
//   C_LP dV(lp)/dt = I1 = S(IB1, IL1, n1, VCM - bp - OS_ZP) - G1 (lp - VCM)
//   C_BP dV(bp)/dt = I2 + Iq
//            I2 = S(IB2, IL2, n2, lp - VIN - OS_ZP) - G2 (bp - VCM)
//            Iq = S(IBQ, ILQ, nq, bp - VCM - OS_ZN) - GQ (bp - VCM)
//   S(IB, IL, n, v) = IB tanh(v/(2 n UT)), clipped at +-|IL|
//   VOUT = VCM + B0 + B1 x + B2 x^2 + B3 x^3,  x = bp - VCM
//
// Each stage is a pair's IB tanh(v/(2 n UT)), clipped by its fold sources at IL, about half
// of IB, so that gm = IB/(2 n UT) at balance and the output never exceeds IL.
// I1 is VDTA1's stage (VP at VCM, VN at bp, ZP into lp), I2 the first stage of VDTA2 (VP at
// lp, VN at VIN, ZP into bp) and Iq its damping stage (input bp against VCM, ZN into bp);
// ZN's curve falls with the input, so IBQ and ILQ are negative. Each stage's bias follows its DAC
// output, IB1 = IBF1(F), IB2 = IBF2(F) and IBQ's from IFQ(F) (Q+1)/8 through the Q DAC, each
// times the stage's measured output-to-bias ratio, and every current scales with IREF.
//
// The parameters come from block simulations at one corner: benches/model.py writes them
// to alpiq_parameters.svh in its run folder, which this file includes (iverilog -I FOLDER).

module alpiq_channel #(
    parameter int STEP_NS = 100   // integration step in ns
) (
    input  real        VIN,       // analog input, V
    input  real        VCM,       // common mode, V
    input  real        IREF,      // reference current sunk, A
    input  real        VDD,       // supply, V
    input  real        VSS,       // ground, V
    input  logic [5:0] F,         // f0 code
    input  logic [3:0] Q,         // Q code
    output real        VOUT       // buffer output, V
);
    timeunit 1ns;
    timeprecision 1ns;

    `include "alpiq_parameters.svh"

    // Supply range of the specification
    // Outside it, or without IREF, the model holds every node at VSS.
    localparam real SUPPLY_LOW = 1.08;
    localparam real SUPPLY_HIGH = 1.32;

    real lp, bp;
    real scale, ib1, ib2, ibq, il1, il2, ilq, n1, n2, nq, g1, g2, gq;
    real lp_half, bp_half, lp_next, x;
    real dt;

    // Stage biases of the codes
    // Each bias is the DAC's output at the code, scaled by IREF against the characterised
    // 50 nA, and the stage's ratio, slope factor and output conductance follow its bias.
    always_comb begin
        scale = (IREF > 0.0) ? IREF / REFERENCE_CURRENT : 0.0;
        ib1 = scale * ibf1_of(F);
        ib2 = scale * ibf2_of(F);
        ibq = scale * ifq_of(F) * qdac_ratio_of(Q);
        n1 = zp_slope_at(ib1);
        n2 = zp_slope_at(ib2);
        nq = zn_slope_at(ibq);
        g1 = zp_conductance_at(ib1) * ib1;
        g2 = zp_conductance_at(ib2) * ib2;
        gq = zn_conductance_at(ibq) * ibq;
        il1 = ib1 * zp_limit_at(ib1);
        il2 = ib2 * zp_limit_at(ib2);
        ilq = ibq * zn_limit_at(ibq);
        ib1 = ib1 * zp_ratio_at(ib1);
        ib2 = ib2 * zp_ratio_at(ib2);
        ibq = ibq * zn_ratio_at(ibq);
    end

    // Stage current
    function automatic real stage(input real ib, input real il, input real n, input real v);
        real pair, bound;
        pair = ib * $tanh(v / (2.0 * n * UT));
        bound = (il < 0.0) ? -il : il;
        stage = (pair > bound) ? bound : (pair < -bound) ? -bound : pair;
    endfunction

    // Start at rest
    // Both nodes start at VCM on the first step, once the inputs hold their values.
    bit started = 1'b0;
    initial begin
        dt = STEP_NS * 1e-9;
        VOUT = 0.0;
    end

    // Node currents
    function automatic real into_lp(input real lp_now, input real bp_now);
        into_lp = stage(ib1, il1, n1, VCM - bp_now - ZP_OFFSET) - g1 * (lp_now - VCM);
    endfunction

    function automatic real into_bp(input real lp_now, input real bp_now);
        into_bp = stage(ib2, il2, n2, lp_now - VIN - ZP_OFFSET) - g2 * (bp_now - VCM)
                + stage(ibq, ilq, nq, bp_now - VCM - ZN_OFFSET) - gq * (bp_now - VCM);
    endfunction

    // Integrate both nodes
    // The midpoint rule keeps the error of f0 and Q at the second order of the step; a plain
    // Euler step moves the peak by a quarter of the step's phase (0.3 % at 500 steps a period).
    always #(STEP_NS) begin
        if (VDD - VSS < SUPPLY_LOW - 1e-3 || VDD - VSS > SUPPLY_HIGH + 1e-3 || scale <= 0.0) begin
            lp = VSS;
            bp = VSS;
            VOUT = VSS;
            started = 1'b0;
        end else begin
            if (!started) begin
                lp = VCM;
                bp = VCM;
                started = 1'b1;
            end
            lp_half = lp + 0.5 * dt * into_lp(lp, bp) / C_LP;
            bp_half = bp + 0.5 * dt * into_bp(lp, bp) / C_BP;
            lp_next = lp + dt * into_lp(lp_half, bp_half) / C_LP;
            bp = bp + dt * into_bp(lp_half, bp_half) / C_BP;
            lp = lp_next;
            x = bp - VCM;
            VOUT = VCM + BUFFER_LEVEL + BUFFER_GAIN * x + BUFFER_SQUARE * x * x + BUFFER_CUBE * x * x * x;
        end
    end
endmodule
