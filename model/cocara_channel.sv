// Real-number model of the Cocara channel from detector charge to shaper output.
`timescale 1ns / 1ps

module cocara_channel #(
  parameter real STEP_NS = 5.0,
  parameter real CSA_GAIN_MV_FC = 12.0,
  parameter real CSA_RISE_NS = 30.0,
  parameter real CSA_DECAY_US = 96.0,
  parameter real COUPLING = 0.39,
  parameter real LADDER_GAIN = 1.298,
  parameter real TAU_US = 0.9,
  parameter real OUTPUT_GAIN = 2.0,
  parameter real OUTPUT_POLE_NS = 100.0,
  parameter real VCM = 0.8
) (
  input  logic clk,
  input  real  charge_fc,  // charge that arrived during the step ending at this edge
  output real  out
);

  // PARAMETERS, PLUSARGS OVERRIDE
  real csa_gain_mv_fc, csa_rise_ns, csa_decay_us;
  real coupling, ladder_gain, tau_us, output_gain, output_pole_ns, vcm;

  initial begin
    csa_gain_mv_fc = CSA_GAIN_MV_FC;
    csa_rise_ns = CSA_RISE_NS;
    csa_decay_us = CSA_DECAY_US;
    coupling = COUPLING;
    ladder_gain = LADDER_GAIN;
    tau_us = TAU_US;
    output_gain = OUTPUT_GAIN;
    output_pole_ns = OUTPUT_POLE_NS;
    vcm = VCM;
    void'($value$plusargs("csa_gain_mv_fc=%f", csa_gain_mv_fc));
    void'($value$plusargs("csa_rise_ns=%f", csa_rise_ns));
    void'($value$plusargs("csa_decay_us=%f", csa_decay_us));
    void'($value$plusargs("coupling=%f", coupling));
    void'($value$plusargs("ladder_gain=%f", ladder_gain));
    void'($value$plusargs("tau_us=%f", tau_us));
    void'($value$plusargs("output_gain=%f", output_gain));
    void'($value$plusargs("output_pole_ns=%f", output_pole_ns));
    void'($value$plusargs("vcm=%f", vcm));
    out = vcm;
  end

  // ONE POLE, EXACT FOR A PIECEWISE-LINEAR INPUT
  // y' = (u - y)/tau solved over one step with u linear between samples, so a cascade of
  // poles stays accurate at a step of a few percent of tau.
  function automatic real pole(input real tau_ns, input real state, input real now, input real last);
    real decay, carried;
    if (tau_ns <= 0.0) return now;
    decay = $exp(-STEP_NS / tau_ns);
    carried = tau_ns / STEP_NS * (1.0 - decay) - decay;
    return decay * state + carried * last + (1.0 - decay - carried) * now;
  endfunction

  // STATES, VOLTS ABOVE EACH BASELINE
  real csa_ideal = 0.0, csa_ideal_last = 0.0;  // Q/Cf with the reset leak
  real x = 0.0;                                // CSA output X
  real a = 0.0, a_last = 0.0;                  // node A after Ca/(Ca+Cb+Cpar)
  real a_lag = 0.0;                            // low-pass part of the CR section
  real cr = 0.0, cr_last = 0.0;                // CR section
  real rc1 = 0.0, rc1_last = 0.0;              // first RC section
  real rc2 = 0.0, rc2_last = 0.0;              // second RC section, ladder output
  real section = 0.0, section_last = 0.0;      // after the gain of the output section
  real vout = 0.0;                             // output node pole

  always @(posedge clk) begin
    // CSA: INTEGRATOR WITH RESET DECAY, CLOSED-LOOP RISE
    csa_ideal_last = csa_ideal;
    csa_ideal = $exp(-STEP_NS / (csa_decay_us * 1.0e3)) * csa_ideal + csa_gain_mv_fc * 1.0e-3 * charge_fc;
    x = pole(csa_rise_ns, x, csa_ideal, csa_ideal_last);

    // COUPLING
    a_last = a;
    a = coupling * x;

    // LADDER: LADDER_GAIN s tau / (1 + s tau)^3
    cr_last = cr;
    a_lag = pole(tau_us * 1.0e3, a_lag, a, a_last);
    cr = a - a_lag;
    rc1_last = rc1;
    rc1 = pole(tau_us * 1.0e3, rc1, cr, cr_last);
    rc2_last = rc2;
    rc2 = pole(tau_us * 1.0e3, rc2, rc1, rc1_last);

    // OUTPUT SECTION: GAIN OF 2 AND OUTPUT POLE
    section_last = section;
    section = output_gain * ladder_gain * rc2;
    vout = pole(output_pole_ns, vout, section, section_last);

    out <= vcm + vout;
  end

endmodule
