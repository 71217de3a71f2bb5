// Real-number model of the modulator loop, with the block benches' non-idealities.
// The integrators are delaying and scaled in input-referred volts, as in the
// ideal loop x1[n+1] = x1[n] + (u[n] - Vr v[n]), x2[n+1] = x2[n] + a2 x1[n],
// v[n] = sgn(u[n] + c1 x1[n] + c2 x2[n]). Each term that a block bench measures
// bends one of these equations, and with every parameter at its default the
// model is the ideal loop. A CHOP_SYS edge inverts u, x1 and x2 together, and
// the comparator decides at PH1 falling as on the chip.
`timescale 1ns / 1ps
module myschop_model #(
    // loop coefficients
    parameter real VR = 0.3,
    parameter real A1 = 1.0,
    parameter real A2 = 0.25,
    parameter real C1 = 2.0,
    parameter real C2 = 4.0,

    // integrator leakage, 1 - pole, from the OTAs' DC gain
    parameter real LEAK1 = 0.0,
    parameter real LEAK2 = 0.0,

    // first integrator's charge packet p(u) = P0 + P1 u + P2 u^2 + P3 u^3 + P4 u^4
    parameter real P0 = 0.0,
    parameter real P1 = 1.0,
    parameter real P2 = 0.0,
    parameter real P3 = 0.0,
    parameter real P4 = 0.0,

    // the packet's dependence on the state, beyond the leakage: a term in x1 at
    // the start of the packet, and terms in the square and cube of x1 at its start
    // and at its end
    parameter real S1 = 0.0,
    parameter real S2_START = 0.0,
    parameter real S3_START = 0.0,
    parameter real S2_END = 0.0,
    parameter real S3_END = 0.0,

    // settling in PH2: slew rate (V/us) and time constant (ns); 0 means ideal
    parameter real SLEW1 = 0.0,
    parameter real TAU1_NS = 0.0,
    parameter real TAU2_NS = 0.0,
    parameter real T_PH2_NS = 1853.0,

    // state inversion at a system-chop edge: x -> -(1 - eps) x
    parameter real EPS1 = 0.0,
    parameter real EPS2 = 0.0,

    // linear swing of the integrators, differential; 0 means no clipping
    parameter real X1_CLIP = 0.0,
    parameter real X2_CLIP = 0.0,

    // comparator, referred to u: offset, hysteresis, and the band in which it
    // was not shown to decide, where the model decides at random
    parameter real CMP_OFFSET = 0.0,
    parameter real CMP_HYST = 0.0,
    parameter real CMP_BAND = 0.0,

    // residual offset after both choppers, at the input
    parameter real VOS_RESIDUAL = 0.0,

    // noise as standard deviations per sample, input-referred (V)
    parameter real SIGMA_CS = 0.0,
    parameter real SIGMA_CREF = 0.0,
    parameter real SIGMA_OTA = 0.0,
    parameter real SIGMA_FLICKER = 0.0,
    parameter int  SEED = 1
) (
    input  logic ph1,
    input  logic chop_sys,
    input  real  vin,
    output logic q,
    output real  x1,
    output real  x2
);
    real u;
    real v;
    real v_last;
    real y;
    real packet1;
    real packet2;
    real noise;
    real x1_end;
    integer seed_noise;
    integer seed_band;

    initial begin
        x1 = 0.0;
        x2 = 0.0;
        q = 1'b0;
        v_last = 1.0;
        seed_noise = SEED;
        seed_band = SEED + 7919;
    end

    function automatic real clip(input real x, input real limit);
        if (limit <= 0.0) return x;
        if (x > limit) return limit;
        if (x < -limit) return -limit;
        return x;
    endfunction

    function automatic real packet_curve(input real uc);
        return P0 + uc * (P1 + uc * (P2 + uc * (P3 + uc * P4)));
    endfunction

    // Slewing at SLEW1 until the remaining step is SLEW1 * TAU1, then one pole.
    function automatic real settled(input real step, input real slew, input real tau_ns);
        real linear_start, t_slew, residue;
        if (tau_ns <= 0.0) return step;
        linear_start = slew * tau_ns * 1e-3;
        if (slew <= 0.0 || (step < linear_start && -step < linear_start)) begin
            residue = step * $exp(-T_PH2_NS / tau_ns);
        end else begin
            t_slew = ((step > 0.0 ? step : -step) - linear_start) / (slew * 1e-3);
            if (t_slew >= T_PH2_NS)
                residue = (step > 0.0 ? 1.0 : -1.0) * ((step > 0.0 ? step : -step) - slew * 1e-3 * T_PH2_NS);
            else
                residue = (step > 0.0 ? 1.0 : -1.0) * linear_start * $exp(-(T_PH2_NS - t_slew) / tau_ns);
        end
        return step - residue;
    endfunction

    always @(chop_sys) begin
        x1 = -(1.0 - EPS1) * x1;
        x2 = -(1.0 - EPS2) * x2;
    end

    always @(negedge ph1) begin
        u = chop_sys ? -(vin + VOS_RESIDUAL) : (vin + VOS_RESIDUAL);

        // comparator: decision on the summer's sum
        y = u + C1 * x1 + C2 * x2 + CMP_OFFSET + 0.5 * CMP_HYST * v_last;
        if (y < CMP_BAND && y > -CMP_BAND)
            v = ($dist_uniform(seed_band, 0, 1) != 0) ? 1.0 : -1.0;
        else
            v = (y >= 0.0) ? 1.0 : -1.0;
        q = (v > 0.0);
        v_last = v;

        // packets of PH2
        // noise of this sample, standard normal draws of the model's own seed
        noise = 1e-6 * (SIGMA_CS * $dist_normal(seed_noise, 0, 1000000)
                      + SIGMA_CREF * $dist_normal(seed_noise, 0, 1000000)
                      + SIGMA_OTA * $dist_normal(seed_noise, 0, 1000000)
                      + SIGMA_FLICKER * $dist_normal(seed_noise, 0, 1000000));
        packet1 = A1 * (packet_curve(u) - VR * v);
        x1_end = x1 + packet1;
        packet1 = packet1 + S1 * x1 + S2_START * x1 * x1 + S3_START * x1 * x1 * x1
                + S2_END * x1_end * x1_end + S3_END * x1_end * x1_end * x1_end + noise;
        packet2 = A2 * x1;
        x2 = clip((1.0 - LEAK2) * x2 + settled(packet2, 0.0, TAU2_NS), X2_CLIP);
        x1 = clip((1.0 - LEAK1) * x1 + settled(packet1, SLEW1, TAU1_NS), X1_CLIP);
    end
endmodule
