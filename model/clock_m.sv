// Clock path model: bench phases through dcc, qtrim and phase drivers, one period at a time.
`timescale 1ps / 1fs

module clock_m (
  input  logic [5:0] dcc_i,
  input  logic [5:0] dcc_q,
  input  logic [5:0] qtrim_q,
  output logic       tick,              // high in the first half of every period
  output real        rise_0, rise_90, rise_180, rise_270,   // ps from the period start
  output real        fall_0, fall_90, fall_180, fall_270,
  output real        high_0, high_90, high_180, high_270,
  output real        ui_0, ui_1, ui_2, ui_3
);

  localparam int P0 = 0, P90 = 1, P180 = 2, P270 = 3;
  localparam int RISE = 0, FALL = 1;
  localparam int DCC = 0, QTRIM = 1;
  localparam int CODES = 64;
  localparam int ENTRIES = 4 * 2 * 2 * CODES;

  real  period;
  real  duty_i, duty_q, quad;           // bench errors, ps
  real  points [0:ENTRIES-1];           // characterised delays
  bit   known [0:ENTRIES-1];
  real  delay [0:ENTRIES-1];            // every code, interpolated
  bit   running = 0;
  int   periods = 0;
  logic [5:0] code_i, code_q, code_qtrim;

  function automatic int entry(input int phase, input int direction, input int kind, input int code);
    return ((phase * 2 + direction) * 2 + kind) * CODES + code;
  endfunction

  function automatic string phase_name(input int phase);
    return phase == P0 ? "p0" : phase == P90 ? "p90" : phase == P180 ? "p180" : "p270";
  endfunction

  // LOADING
  task automatic add_point(input int phase, input int direction, input int kind, input int code,
                           input real value);
    if (phase < P0 || phase > P270 || direction < RISE || direction > FALL || kind < DCC || kind > QTRIM)
      $fatal(1, "clock_m: bad table index %0d/%0d/%0d", phase, direction, kind);
    if (code < 0 || code >= CODES)
      $fatal(1, "clock_m: code %0d outside 0..63", code);
    if (value != value || value < 0.0 || value > 1.0e5)
      $fatal(1, "clock_m: delay %f ps for %s code %0d", value, phase_name(phase), code);
    if (known[entry(phase, direction, kind, code)])
      $fatal(1, "clock_m: %s code %0d given twice", phase_name(phase), code);
    points[entry(phase, direction, kind, code)] = value;
    known[entry(phase, direction, kind, code)] = 1;
  endtask

  // Linear between characterised codes, end values held outside them
  task automatic interpolate(input int phase, input int direction, input int kind);
    int first, last, below, above;
    first = -1;
    last = -1;
    for (int code = 0; code < CODES; code++)
      if (known[entry(phase, direction, kind, code)]) begin
        if (first < 0) first = code;
        last = code;
      end
    if (first < 0)
      $fatal(1, "clock_m: no delay.%s.%s.%s points", phase_name(phase),
             direction == RISE ? "rise" : "fall", kind == DCC ? "dcc" : "qtrim");

    below = first;
    for (int code = 0; code < CODES; code++) begin
      if (code <= first) delay[entry(phase, direction, kind, code)] = points[entry(phase, direction, kind, first)];
      else if (code >= last) delay[entry(phase, direction, kind, code)] = points[entry(phase, direction, kind, last)];
      else begin
        if (known[entry(phase, direction, kind, code)]) below = code;
        above = code;
        while (!known[entry(phase, direction, kind, above)]) above++;
        delay[entry(phase, direction, kind, code)] = points[entry(phase, direction, kind, below)]
            + (points[entry(phase, direction, kind, above)] - points[entry(phase, direction, kind, below)])
              * (code - below) / real'(above == below ? 1 : above - below);
      end
    end
  endtask

  task automatic start(input real period_ps, input real duty_i_ps, input real duty_q_ps,
                       input real quad_ps);
    if (period_ps != period_ps || period_ps <= 0.0) $fatal(1, "clock_m: period %f ps", period_ps);
    if (duty_i_ps != duty_i_ps || duty_q_ps != duty_q_ps || quad_ps != quad_ps)
      $fatal(1, "clock_m: bench error is NaN");
    if (duty_i_ps <= -period_ps / 2 || duty_i_ps >= period_ps / 2 ||
        duty_q_ps <= -period_ps / 2 || duty_q_ps >= period_ps / 2)
      $fatal(1, "clock_m: duty error beyond half a period");
    period = period_ps;
    duty_i = duty_i_ps;
    duty_q = duty_q_ps;
    quad = quad_ps;
    for (int phase = P0; phase <= P270; phase++)
      for (int direction = RISE; direction <= FALL; direction++) begin
        interpolate(phase, direction, DCC);
        if (phase == P90 || phase == P270) interpolate(phase, direction, QTRIM);
      end
    running = 1;
  endtask

  // DELAY AT THE CODES
  // The I pair carries its qtrim at code 32 inside the dcc table, so it is
  // absolute on both pairs. The Q pair's qtrim adds its change from code 32.
  function automatic real path_delay(input int phase, input int direction);
    real value;
    if (phase == P0 || phase == P180)
      value = delay[entry(phase, direction, DCC, code_i)];
    else
      value = delay[entry(phase, direction, DCC, code_q)]
            + delay[entry(phase, direction, QTRIM, code_qtrim)]
            - delay[entry(phase, direction, QTRIM, 32)];
    if (value != value || value < 0.0)
      $error("clock_m: delay %f ps on %s", value, phase_name(phase));
    return value;
  endfunction

  // PERIOD
  task automatic next_period();
    real bench_rise [0:3];
    real bench_fall [0:3];

    if ($isunknown(dcc_i) || $isunknown(dcc_q) || $isunknown(qtrim_q))
      $error("clock_m: unknown code at period %0d (%b %b %b)", periods, dcc_i, dcc_q, qtrim_q);
    else begin
      code_i = dcc_i;
      code_q = dcc_q;
      code_qtrim = qtrim_q;
    end

    // Bench phases, duty errors symmetric about each pair's centre
    bench_rise[P0]   = -duty_i / 2;
    bench_fall[P0]   = period / 2 + duty_i / 2;
    bench_rise[P180] = period / 2 + duty_i / 2;
    bench_fall[P180] = period - duty_i / 2;
    bench_rise[P90]  = period / 4 + quad - duty_q / 2;
    bench_fall[P90]  = 3 * period / 4 + quad + duty_q / 2;
    bench_rise[P270] = 3 * period / 4 + quad + duty_q / 2;
    bench_fall[P270] = 5 * period / 4 + quad - duty_q / 2;

    rise_0   = bench_rise[P0]   + path_delay(P0, RISE);
    rise_90  = bench_rise[P90]  + path_delay(P90, RISE);
    rise_180 = bench_rise[P180] + path_delay(P180, RISE);
    rise_270 = bench_rise[P270] + path_delay(P270, RISE);
    fall_0   = bench_fall[P0]   + path_delay(P0, FALL);
    fall_90  = bench_fall[P90]  + path_delay(P90, FALL);
    fall_180 = bench_fall[P180] + path_delay(P180, FALL);
    fall_270 = bench_fall[P270] + path_delay(P270, FALL);

    high_0   = fall_0 - rise_0;
    high_90  = fall_90 - rise_90;
    high_180 = fall_180 - rise_180;
    high_270 = fall_270 - rise_270;

    // Slot widths between consecutive openings
    ui_0 = rise_90 - rise_0;
    ui_1 = rise_180 - rise_90;
    ui_2 = rise_270 - rise_180;
    ui_3 = period + rise_0 - rise_270;

    if (ui_0 <= 0.0 || ui_1 <= 0.0 || ui_2 <= 0.0 || ui_3 <= 0.0)
      $error("clock_m: slots out of order at period %0d (%f %f %f %f)", periods,
             ui_0, ui_1, ui_2, ui_3);
    if (high_0 <= 0.0 || high_90 <= 0.0 || high_180 <= 0.0 || high_270 <= 0.0 ||
        high_0 >= period || high_90 >= period || high_180 >= period || high_270 >= period)
      $error("clock_m: high time outside the period at period %0d", periods);
  endtask

  initial begin
    tick = 0;
    wait (running);
    forever begin
      next_period();
      tick = 1;
      #(period / 2) tick = 0;
      #(period / 2) periods++;
    end
  end

endmodule
