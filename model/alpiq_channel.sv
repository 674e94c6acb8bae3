// ALPIQ channel model
//
// Real-number model of one band-pass channel for chip simulations. It integrates the two
// node equations of the biquad in fixed time steps:
//
//   C_LP dV(lp)/dt = I1 - G1 (lp - VCM) + K_NZ dV(bp)/dt
//   C_BP dV(bp)/dt = I2 + Iq - (G2 + GQ)(bp - VCM) + K_PZ dV(lp)/dt + K_NZ dV(VIN)/dt + K_PN dV(bp)/dt
//            I1 = S(IB1, IL1, n1, VCM - bp - OS_ZP)
//            I2 = S(IB2, IL2, n2, lp - VIN - OS_ZP)
//            Iq = S(IBQ, ILQ, nq, bp - VCM - OS_ZN)
//   S(IB, IL, n, v) = IB tanh(v/(2 n UT)), clipped at +-|IL|
//   VOUT = VCM + B0 + B1 x + B2 x^2 + B3 x^3,  x = bp - VCM, a cubic fit of the buffer's curve
//
// Each stage is a pair's IB tanh(v/(2 n UT)), clipped by its fold sources at IL, about half
// of IB, so that gm = IB/(2 n UT) at balance and the output never exceeds IL.
// I1 is VDTA1's stage (VP at VCM, VN at bp, ZP into lp), I2 the first stage of VDTA2 (VP at
// lp, VN at VIN, ZP into bp) and Iq its damping stage (input bp against VCM, ZN into bp);
// ZN's curve falls with the input, so IBQ and ILQ are negative. Each stage's bias is its DAC
// output, BIAS1 = IBF1(F), BIAS2 = IBF2(F) and BIASQ = IFQ(F) times the Q DAC's ratio at Q and
// F = 9 and its change with IFQ, taken at Q code 7 for each F; its IB is the bias times the stage's
// measured output-to-bias ratio, and every current scales with IREF.
//
// The K terms are the stages' transcapacitances from an input to an output (K_PZ = VP_TO_ZP,
// K_NZ = VN_TO_ZP, K_PN = VP_TO_ZN): the capacitive and internal-node currents that reach the
// output. They lower the loop's damping by a fixed share of gm, which shows most at high Q.
// The unused outputs (ZN of both first stages, ZP of the damping stage) drive the channel's hold
// node, which no stage input sees, so the stages see VCM itself whatever its source resistance.
//
// The parameters come from block simulations at one corner: benches/model.py writes them
// to alpiq_parameters.svh in its run folder, which this file includes (iverilog -I FOLDER).
// A parameter file may hold only some codes.
//
// Left out: noise, the supply's effect inside its range, the stages' own even-order distortion
// (each tanh is odd about its offset), the buffer's frequency response, and start-up: the
// nodes start at VCM.

module alpiq_channel #(
    parameter int STEP_NS = 100     // integration step in ns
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
    // Outside it, at a code that is unknown or not in the parameters, or without IREF, the
    // model holds every node at VSS and warns once each time that arises.
    localparam real SUPPLY_LOW = 1.08;
    localparam real SUPPLY_HIGH = 1.32;

    real lp, bp;
    real scale, bias1, bias2, biasq;
    real ib1, il1, n1;
    real ib2, il2, n2;
    real ibq, ilq, nq;
    real g1, g2, gq;
    real lp_slope, bp_slope, lp_half, bp_half, vin_last, vin_slope, x;
    real dt;

    // Stage biases of the codes
    // Each bias is the DAC's output at the code, scaled by IREF against the characterised
    // 50 nA, and each output's ratio, limit and slope factor and the output conductance
    // follow its bias.
    always_comb begin
        scale = (IREF > 0.0) ? IREF / REFERENCE_CURRENT : 0.0;
        bias1 = scale * ibf1_of(F);
        bias2 = scale * ibf2_of(F);
        biasq = scale * ifq_of(F) * qdac_ratio_of(Q) * qdac_scale_of(F);
        ib1 = bias1 * zp_ratio_at(bias1);
        il1 = bias1 * zp_limit_at(bias1);
        n1 = zp_slope_at(bias1);
        ib2 = bias2 * zp_ratio_at(bias2);
        il2 = bias2 * zp_limit_at(bias2);
        n2 = zp_slope_at(bias2);
        ibq = biasq * zn_ratio_at(biasq);
        ilq = biasq * zn_limit_at(biasq);
        nq = zn_slope_at(biasq);
        g1 = zp_conductance_at(bias1) * bias1;
        g2 = zp_conductance_at(bias2) * bias2;
        gq = zn_conductance_at(biasq) * biasq;
    end

    // Conditions the model cannot follow
    bit supply_ok, code_ok, reference_ok;
    bit supply_was_ok = 1'b1, code_was_ok = 1'b1, reference_was_ok = 1'b1;
    logic [5:0] last_f;
    logic [3:0] last_q;

    task automatic check_inputs;
        supply_ok = VDD - VSS >= SUPPLY_LOW - 1e-3 && VDD - VSS <= SUPPLY_HIGH + 1e-3;
        code_ok = !$isunknown(F) && !$isunknown(Q) && fcode_defined(F) && qcode_defined(Q);
        reference_ok = scale > 0.0;
        if (!supply_ok && supply_was_ok)
            $warning("alpiq_channel: supply %.4g V outside %.2f to %.2f V; VOUT held at VSS",
                     VDD - VSS, SUPPLY_LOW, SUPPLY_HIGH);
        if (!code_ok && (code_was_ok || F !== last_f || Q !== last_q))
            $warning("alpiq_channel: code F %b, Q %b unknown or not in the parameters; VOUT held at VSS", F, Q);
        if (!reference_ok && reference_was_ok)
            $warning("alpiq_channel: IREF %.4g A is not above zero; VOUT held at VSS", IREF);
        supply_was_ok = supply_ok;
        code_was_ok = code_ok;
        reference_was_ok = reference_ok;
        last_f = F;
        last_q = Q;
    endtask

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

    // Node slopes
    // The transcapacitances tie the slopes of lp and bp, so both come from one 2 x 2 solve.
    task automatic slopes(input real lp_now, input real bp_now);
        real into_lp, into_bp;
        into_lp = stage(ib1, il1, n1, VCM - bp_now - ZP_OFFSET) - g1 * (lp_now - VCM);
        into_bp = stage(ib2, il2, n2, lp_now - VIN - ZP_OFFSET) + stage(ibq, ilq, nq, bp_now - VCM - ZN_OFFSET)
                - (g2 + gq) * (bp_now - VCM) + VN_TO_ZP * vin_slope;
        bp_slope = (into_bp + VP_TO_ZP * into_lp / C_LP) / (C_BP - VP_TO_ZN - VP_TO_ZP * VN_TO_ZP / C_LP);
        lp_slope = (into_lp + VN_TO_ZP * bp_slope) / C_LP;
    endtask

    // Integrate both nodes
    // The midpoint rule keeps the error of f0 and Q at the second order of the step; a plain
    // Euler step moves the peak by a quarter of the step's phase (0.3 % at 500 steps a period).
    always #(STEP_NS) begin
        check_inputs;
        if (!supply_ok || !code_ok || !reference_ok) begin
            lp = VSS;
            bp = VSS;
            VOUT = VSS;
            started = 1'b0;
        end else begin
            if (!started) begin
                lp = VCM;
                bp = VCM;
                vin_last = VIN;
                started = 1'b1;
            end
            vin_slope = (VIN - vin_last) / dt;
            vin_last = VIN;
            slopes(lp, bp);
            lp_half = lp + 0.5 * dt * lp_slope;
            bp_half = bp + 0.5 * dt * bp_slope;
            slopes(lp_half, bp_half);
            lp = lp + dt * lp_slope;
            bp = bp + dt * bp_slope;
            x = bp - VCM;
            VOUT = VCM + BUFFER_LEVEL + BUFFER_GAIN * x + BUFFER_SQUARE * x * x + BUFFER_CUBE * x * x * x;
        end
    end
endmodule
