// Quadrature detector model: RC averages of two phase XORs into a swapped StrongARM.
`timescale 1ps / 1fs

module quaddet_m (
  input  logic tick,                    // period strobe from clock_m
  input  real  rise_0, rise_90, rise_180,   // edges in this period, ps
  input  real  fall_0, fall_90, fall_180,
  input  logic swap,
  input  logic clk,
  output logic out
);

  real period;
  real gain;                            // mV per ps of Q-pair lateness
  real offset;                          // input-referred, mV
  real pole_1, pole_2;
  real xor_early, xor_late;             // high times of ck0^ck90 and ck90^ck180, ps
  real first_early = 0.0, second_early = 0.0;
  real first_late = 0.0, second_late = 0.0;
  real sense = 0.0;                     // SA input with swap = 0, mV
  bit  running = 0;

  task automatic start(input real period_ps, input real gain_mv_per_ps, input real offset_mv,
                       input real tau_1_ns, input real tau_2_ns);
    if (period_ps != period_ps || period_ps <= 0.0) $fatal(1, "quaddet_m: period %f", period_ps);
    if (gain_mv_per_ps != gain_mv_per_ps || gain_mv_per_ps <= 0.0)
      $fatal(1, "quaddet_m: gain %f mV/ps", gain_mv_per_ps);
    if (offset_mv != offset_mv) $fatal(1, "quaddet_m: offset is NaN");
    if (tau_1_ns != tau_1_ns || tau_2_ns != tau_2_ns || tau_1_ns <= 0.0 || tau_2_ns <= 0.0)
      $fatal(1, "quaddet_m: poles %f %f ns", tau_1_ns, tau_2_ns);
    period = period_ps;
    gain = gain_mv_per_ps;
    offset = offset_mv;
    pole_1 = 1.0 - $exp(-period_ps / (1000.0 * tau_1_ns));
    pole_2 = 1.0 - $exp(-period_ps / (1000.0 * tau_2_ns));
    running = 1;
  endtask

  // XOR HIGH TIMES
  // ck0^ck90 is high from each ck0 edge to the same edge of ck90 (w0 + w2 with
  // complementary pairs), and ck90^ck180 likewise (w1 + w3).
  always @(posedge tick) if (running) begin
    xor_early = (rise_90 - rise_0) + (fall_90 - fall_0);
    xor_late  = (rise_180 - rise_90) + (fall_180 - fall_90);
    if (xor_early != xor_early || xor_late != xor_late)
      $error("quaddet_m: NaN edge");
    else if (rise_90 <= rise_0 || fall_90 <= fall_0 || rise_180 <= rise_90 || fall_180 <= fall_90
             || xor_early >= period || xor_late >= period)
      $error("quaddet_m: phases out of order (XOR high %f and %f ps)", xor_early, xor_late);
    else begin
      first_early  += pole_1 * (xor_early - first_early);
      second_early += pole_2 * (first_early - second_early);
      first_late   += pole_1 * (xor_late - first_late);
      second_late  += pole_2 * (first_late - second_late);
      sense = 0.25 * gain * (second_early - second_late);
    end
  end

  // DECISION
  always @(posedge clk) begin
    if ($isunknown(swap)) $error("quaddet_m: swap unknown at a decision");
    if (!running) $error("quaddet_m: decision before start");
    out <= ((swap ? -sense : sense) + offset) > 0.0;
  end

  initial out = 1'b0;

endmodule
