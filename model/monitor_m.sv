// Pad monitor model: swap, threshold DAC and sampler on an ISI-free pad, four decisions a clk cycle.
`timescale 1ps / 1fs

module monitor_m (
  input  logic        tick,             // period strobe from clock_m
  input  logic        clk,              // clk_ser
  input  logic [15:0] d,                // bits to the slice, d[0] first
  input  logic [6:0]  thr,
  input  logic        swap,
  input  logic [1:0]  ph,
  output logic [3:0]  mon               // mon[0] is the earliest decision
);

  localparam int HISTORY = 4096;        // bits kept, a power of two

  real  amplitude;                      // pad level, mV differential, +A for a 1
  real  offset;                         // sampler offset, input-referred, mV
  real  step;                           // DAC step, mV
  int   latency;                        // UI from d to the pad
  bit   running = 0;
  logic sent [0:HISTORY-1];
  int   periods = 0;
  logic [3:0] window = '0;
  real  pad, sampled, threshold;

  task automatic start(input real amplitude_mv, input real offset_mv, input real step_mv,
                       input int latency_ui);
    if (amplitude_mv != amplitude_mv || amplitude_mv < 0.0)
      $fatal(1, "monitor_m: pad amplitude %f mV", amplitude_mv);
    if (offset_mv != offset_mv) $fatal(1, "monitor_m: offset is NaN");
    if (step_mv != step_mv || step_mv <= 0.0) $fatal(1, "monitor_m: DAC step %f mV", step_mv);
    if (latency_ui < 0 || latency_ui >= HISTORY / 2)
      $fatal(1, "monitor_m: latency %0d UI outside 0..%0d", latency_ui, HISTORY / 2 - 1);
    amplitude = amplitude_mv;
    offset = offset_mv;
    step = step_mv;
    latency = latency_ui;
    for (int n = 0; n < HISTORY; n++) sent[n] = 1'b0;
    running = 1;
  endtask

  // DAC
  // Code 64 is zero, so the range is -320 mV to +315 mV with 5 mV steps.
  function automatic real level(input logic [6:0] code);
    return (real'(code) - 64.0) * step;
  endfunction

  // BITS SENT
  // The serialiser takes d on the falling clk edge. Bit n of the word captured in
  // period m is numbered 4 m + n, which leaves the pad latency UI later.
  always @(negedge clk) if (running) begin
    if ($isunknown(d)) $error("monitor_m: unknown d at period %0d", periods);
    for (int n = 0; n < 16; n++) sent[(4 * periods + n) % HISTORY] = d[n];
  end

  // DECISION
  // One decision a period, in the middle of slot ph at the pad. The pad has no
  // ISI, so any instant inside the slot gives the same level.
  always @(posedge tick) if (running) begin
    if ($isunknown(thr) || $isunknown(swap) || $isunknown(ph))
      $error("monitor_m: unknown setting at period %0d", periods);
    if (4 * periods + ph >= latency) begin
      pad = sent[(4 * periods + ph - latency) % HISTORY] ? amplitude : -amplitude;
      if ($isunknown(sent[(4 * periods + ph - latency) % HISTORY]))
        $error("monitor_m: unknown bit on the pad at period %0d", periods);
    end else
      pad = -amplitude;
    sampled = swap ? -pad : pad;
    threshold = level(thr);
    window = {(sampled + offset) > threshold, window[3:1]};
    periods++;
  end

  // OUTPUT REGISTER
  // Loaded once a clk cycle, half a cycle from the logic's capture edge.
  always @(negedge clk) mon <= window;

  initial mon = '0;

endmodule
