// Duty detector model: two-pole RC averages of a clock pair into a swapped StrongARM.
`timescale 1ps / 1fs

module dutydet_m (
  input  logic tick,                    // period strobe from clock_m
  input  real  high_p,                  // high time of ckp in this period, ps
  input  real  high_n,                  // high time of ckn in this period, ps
  input  logic swap,
  input  logic clk,
  output logic out
);

  real period;
  real gain;                            // mV per ps of ckp high time
  real offset;                          // input-referred, mV
  real pole_1, pole_2;                  // per-period step of each pole
  real first_p = 0.0, second_p = 0.0;   // both sides start discharged
  real first_n = 0.0, second_n = 0.0;
  real sense = 0.0;                     // SA input with swap = 0, mV
  bit  running = 0;

  task automatic start(input real period_ps, input real gain_mv_per_ps, input real offset_mv,
                       input real tau_1_ns, input real tau_2_ns);
    if (period_ps != period_ps || period_ps <= 0.0) $fatal(1, "dutydet_m %m: period %f", period_ps);
    if (gain_mv_per_ps != gain_mv_per_ps || gain_mv_per_ps <= 0.0)
      $fatal(1, "dutydet_m %m: gain %f mV/ps", gain_mv_per_ps);
    if (offset_mv != offset_mv) $fatal(1, "dutydet_m %m: offset is NaN");
    if (tau_1_ns != tau_1_ns || tau_2_ns != tau_2_ns || tau_1_ns <= 0.0 || tau_2_ns <= 0.0)
      $fatal(1, "dutydet_m %m: poles %f %f ns", tau_1_ns, tau_2_ns);
    period = period_ps;
    gain = gain_mv_per_ps;
    offset = offset_mv;
    pole_1 = 1.0 - $exp(-period_ps / (1000.0 * tau_1_ns));
    pole_2 = 1.0 - $exp(-period_ps / (1000.0 * tau_2_ns));
    running = 1;
  endtask

  // RC AVERAGES
  always @(posedge tick) if (running) begin
    if (high_p != high_p || high_n != high_n)
      $error("dutydet_m %m: NaN high time");
    else if (high_p <= 0.0 || high_p >= period || high_n <= 0.0 || high_n >= period)
      $error("dutydet_m %m: high times %f and %f ps outside the period", high_p, high_n);
    else begin
      first_p  += pole_1 * (high_p - first_p);
      second_p += pole_2 * (first_p - second_p);
      first_n  += pole_1 * (high_n - first_n);
      second_n += pole_2 * (first_n - second_n);
      sense = 0.5 * gain * (second_p - second_n);
    end
  end

  // DECISION
  // The SR latch holds the result until the next rising clk.
  always @(posedge clk) begin
    if ($isunknown(swap)) $error("dutydet_m %m: swap unknown at a decision");
    if (!running) $error("dutydet_m %m: decision before start");
    out <= ((swap ? -sense : sense) + offset) > 0.0;
  end

  initial out = 1'b0;

endmodule
