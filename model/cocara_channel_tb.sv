// Self-checking testbench of the channel model for one charge pulse.
`timescale 1ns / 1ps

module cocara_channel_tb;

  localparam real STEP_NS = 5.0;
  localparam real EVENT_US = 2.0;
  localparam real RECORD_US = 14.0;

  logic clk = 1'b0;
  real charge_fc = 0.0;
  real out;

  cocara_channel #(.STEP_NS(STEP_NS)) dut (.clk(clk), .charge_fc(charge_fc), .out(out));

  always #(STEP_NS / 2.0) clk = ~clk;

  // CHARGE AND PULSE WIDTH
  real charge = 10.0;      // fC
  real pulse_ns = STEP_NS;
  integer pulse_steps;

  // PEAK SEARCH
  real baseline = 0.0;
  real peak = -1.0e9, peak_time = 0.0;
  real sample_before = 0.0, sample_after = 0.0;  // neighbours of the highest sample
  real previous = 0.0;
  logic take_next = 1'b0;
  real centroid_ns;
  real expected, ideal_time, vertex_shift, final_value;
  real peak_mv, tpeak_us;
  integer failures = 0;

  initial begin
    void'($value$plusargs("charge_fc=%f", charge));
    void'($value$plusargs("pulse_ns=%f", pulse_ns));
    pulse_steps = (pulse_ns <= STEP_NS) ? 1 : $rtoi(pulse_ns / STEP_NS + 0.5);

    // BASELINE
    repeat ($rtoi(EVENT_US * 1.0e3 / STEP_NS)) @(negedge clk);
    baseline = out;
    if (baseline != dut.vcm) begin
      $display("error: baseline %g V, expected vcm %g V", baseline, dut.vcm);
      failures = failures + 1;
    end

    // CHARGE, SPREAD EVENLY OVER THE PULSE
    centroid_ns = $realtime + pulse_steps * STEP_NS / 2.0;
    charge_fc = charge / pulse_steps;
    repeat (pulse_steps) @(negedge clk);
    charge_fc = 0.0;

    repeat ($rtoi((RECORD_US - EVENT_US) * 1.0e3 / STEP_NS)) @(negedge clk);
    final_value = out;

    // PEAK THROUGH THREE SAMPLES
    vertex_shift = 0.0;
    if (2.0 * peak - sample_before - sample_after > 0.0)
      vertex_shift = 0.5 * (sample_after - sample_before) / (2.0 * peak - sample_before - sample_after);
    peak_time = peak_time + vertex_shift * STEP_NS;
    peak = peak + 0.25 * (sample_after - sample_before) * vertex_shift;
    peak_mv = (peak - baseline) * 1.0e3;
    tpeak_us = (peak_time - centroid_ns) * 1.0e-3;

    // CHECKS AGAINST THE IDEAL CR-RC2 OF EQUAL TAU
    // The CSA rise, reset decay and output pole lower the peak by a few percent and delay it.
    expected = dut.csa_gain_mv_fc * charge * dut.coupling * dut.ladder_gain * dut.output_gain * 2.0 * $exp(-2.0);
    ideal_time = 2.0 * dut.tau_us;
    if (!(peak_mv > 0.0)) begin
      $display("error: no positive peak");
      failures = failures + 1;
    end else if (peak_mv > 1.001 * expected || peak_mv < 0.9 * expected) begin
      $display("error: peak %g mV, ideal %g mV", peak_mv, expected);
      failures = failures + 1;
    end
    if (tpeak_us < 0.99 * ideal_time || tpeak_us > 1.4 * ideal_time) begin
      $display("error: peaking time %g us, ideal %g us", tpeak_us, ideal_time);
      failures = failures + 1;
    end
    if ((final_value - baseline) * 1.0e3 > 0.05 * peak_mv || (baseline - final_value) * 1.0e3 > 0.1 * peak_mv) begin
      $display("error: output %g mV off baseline at the end", (final_value - baseline) * 1.0e3);
      failures = failures + 1;
    end

    $display("peak_mv = %.6g", peak_mv);
    $display("tpeak_us = %.6g", tpeak_us);
    $display("gain_mv_fc = %.6g", peak_mv / charge);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "model checks failed");
    $finish;
  end

  // HIGHEST SAMPLE AND ITS NEIGHBOURS
  always @(negedge clk) begin
    if (take_next) begin
      sample_after = out;
      take_next = 1'b0;
    end
    if (out > peak) begin
      peak = out;
      peak_time = $realtime;
      sample_before = previous;
      take_next = 1'b1;
    end
    previous = out;
  end

endmodule
