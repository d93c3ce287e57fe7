// Real-number model of the ladder: three LDI integrators and the anti-alias pole in front.
// Each integrator is one charge balance per phase at its summing node, with the amplifier's
// finite gain putting that node at -v/A and a fixed fraction of every step left unsettled.
// The anti-alias pole is solved exactly between events, with Cin sharing its charge at the
// start of each phase 2. Voltages inside are taken from VCM; phase 1 is clk high.

`timescale 1ns / 1ps

module ladder #(
    // capacitors (F)
    parameter real CIN = 214.27e-15,
    parameter real CT1 = 155.89e-15,
    parameter real C21 = 154.08e-15,
    parameter real CI1 = 882.91e-15,
    parameter real C12 = 147.01e-15,
    parameter real C32 = 101.03e-15,
    parameter real CI2 = 1010.32e-15,
    parameter real C23 = 224.11e-15,
    parameter real CT3 = 155.89e-15,
    parameter real CI3 = 882.91e-15,

    // amplifier DC gain (V/V) and unsettled fraction of a step, narrow and wide range
    parameter real GAIN1_NARROW = 3000.0,
    parameter real GAIN2_NARROW = 3000.0,
    parameter real GAIN3_NARROW = 3000.0,
    parameter real GAIN1_WIDE = 2000.0,
    parameter real GAIN2_WIDE = 2000.0,
    parameter real GAIN3_WIDE = 2000.0,
    parameter real SETTLE1_NARROW = 0.0,
    parameter real SETTLE2_NARROW = 0.0,
    parameter real SETTLE3_NARROW = 0.0,
    parameter real SETTLE1_WIDE = 0.0,
    parameter real SETTLE2_WIDE = 0.0,
    parameter real SETTLE3_WIDE = 0.0,

    // anti-alias pole (ohm, F)
    parameter real R_NARROW = 400.0e3,
    parameter real R_WIDE = 100.0e3,
    parameter real C_AA = 11.0e-12,

    // white charge noise added at each integrator's summing node once a step (C rms), and its seed
    parameter real NOISE_Q1 = 0.0,
    parameter real NOISE_Q2 = 0.0,
    parameter real NOISE_Q3 = 0.0,
    parameter int unsigned SEED = 1,

    parameter real VCM = 0.9
) (
    input  logic clk,
    input  logic rst,
    input  logic range_q,
    input  real  vin,
    output real  vout
);

    real v1, v2, v3;
    real vaa, held_in, sampled, t_last;
    logic clk_last;
    int unsigned state;

    initial begin
        v1 = 0.0;
        v2 = 0.0;
        v3 = 0.0;
        vaa = 0.0;
        held_in = 0.0;
        sampled = 0.0;
        t_last = 0.0;
        clk_last = 1'b0;
        state = SEED == 0 ? 32'd1 : SEED;
    end

    // xorshift32, then Box-Muller, so that a record repeats exactly for a seed
    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // one integrator step: charge balance with the summing node at -v/A, then the settling loss
    function automatic real step(real v_old, real ci, real cfb, real cplate, real q_in,
                                 real gain, real settle);
        real ideal;
        ideal = (ci * (1.0 + 1.0 / gain) * v_old + q_in)
              / (ci * (1.0 + 1.0 / gain) + cfb + cplate / gain);
        return v_old + (1.0 - settle) * (ideal - v_old);
    endfunction

    always @(clk or vin or rst) begin : phases
        real now, resistor, tau;
        real gain1, gain2, gain3, settle1, settle2, settle3;

        resistor = range_q ? R_WIDE : R_NARROW;
        gain1 = range_q ? GAIN1_WIDE : GAIN1_NARROW;
        gain2 = range_q ? GAIN2_WIDE : GAIN2_NARROW;
        gain3 = range_q ? GAIN3_WIDE : GAIN3_NARROW;
        settle1 = range_q ? SETTLE1_WIDE : SETTLE1_NARROW;
        settle2 = range_q ? SETTLE2_WIDE : SETTLE2_NARROW;
        settle3 = range_q ? SETTLE3_WIDE : SETTLE3_NARROW;

        // anti-alias pole since the last event, input held; Cin hangs on it in phase 2
        now = $realtime * 1.0e-9;
        tau = resistor * (clk_last ? C_AA : C_AA + CIN);
        vaa = held_in + (vaa - held_in) * $exp(-(now - t_last) / tau);
        t_last = now;
        held_in = vin - VCM;

        if (clk && !clk_last) begin
            // end of phase 2: Cin keeps the pole's voltage, integrator 2 integrates
            sampled = vaa;
            v2 = step(v2, CI2, 0.0, C12 + C32, C12 * v1 - C32 * v3 + NOISE_Q2 * gauss(), gain2, settle2);
        end else if (!clk && clk_last) begin
            // end of phase 1: integrators 1 and 3 integrate from the held v2
            v1 = step(v1, CI1, CT1, CIN + CT1 + C21, CIN * sampled - C21 * v2 + NOISE_Q1 * gauss(), gain1, settle1);
            v3 = step(v3, CI3, CT3, C23 + CT3, C23 * v2 + NOISE_Q3 * gauss(), gain3, settle3);

            // phase 2 starts: Cin, at VCM through phase 1, shares charge with the pole
            vaa = vaa * C_AA / (C_AA + CIN);
        end

        // the reset switches short every Ci while rst is high, clock or no clock
        if (rst) begin
            v1 = 0.0;
            v2 = 0.0;
            v3 = 0.0;
        end
        clk_last = clk;
    end

    assign vout = VCM + v3;

endmodule
