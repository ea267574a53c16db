`timescale 1ps / 1ps

module tb_tscan;

  localparam time PERIOD = 640;
  localparam int SCAN_LIMIT = 20000;

  logic       clk = 1'b0;
  logic       rstn = 1'b1;
  logic       start = 1'b0;
  logic       clear = 1'b0;
  logic [1:0] phase = '0;
  logic [3:0] mon = '0;
  logic [6:0] mon_thr;
  logic       mon_swap;
  logic [1:0] mon_ph;
  logic       busy, done, aligned, upper_valid, lower_valid;
  logic [7:0] upper_edge, lower_edge;
  logic [6:0] upper_straight, upper_swapped, lower_straight, lower_swapped;

  int failures = 0;

  always #(PERIOD / 2) clk = !clk;

  tscan dut (
    .clk            (clk),
    .rstn           (rstn),
    .start          (start),
    .clear          (clear),
    .phase          (phase),
    .mon            (mon),
    .mon_thr        (mon_thr),
    .mon_swap       (mon_swap),
    .mon_ph         (mon_ph),
    .busy           (busy),
    .done           (done),
    .aligned        (aligned),
    .upper_valid    (upper_valid),
    .lower_valid    (lower_valid),
    .upper_edge     (upper_edge),
    .lower_edge     (lower_edge),
    .upper_straight (upper_straight),
    .upper_swapped  (upper_swapped),
    .lower_straight (lower_straight),
    .lower_swapped  (lower_swapped)
  );

  // PAD AND MONITOR
  // A 1 after a 0 sits at the upper inner edge and a 1 after a 1 at the outer
  // level, and the same for 0s. The monitor adds its input offset before the
  // threshold, and the swap negates the pad voltage at its input.
  logic [126:0] stream;
  real  upper_inner = 150.0, upper_outer = 250.0;
  real  lower_inner = -150.0, lower_outer = -250.0;
  real  offset_mv = 0.0;
  int   latency = 0;                      // bits between the stream and the pad
  logic garbage = 1'b0;                   // decisions unrelated to the stream
  int   cycle = 0;
  int   bad_codes = 0;

  function automatic real level(input int index);
    int n, p;
    n = ((index % 127) + 127) % 127;
    p = (n + 126) % 127;
    if (stream[n]) return stream[p] ? upper_outer : upper_inner;
    return stream[p] ? lower_inner : lower_outer;
  endfunction

  always @(posedge clk) begin
    logic [3:0] next;
    cycle <= cycle + 1;
    if (mon_thr == 7'd0) bad_codes++;
    for (int j = 0; j < 4; j++) begin
      real x;
      x = level(16 * cycle + 4 * j + int'(mon_ph) - latency);
      if (mon_swap) x = -x;
      next[j] = (x + offset_mv) > 5.0 * (real'(mon_thr) - 64.0);
      if (garbage) next[j] = $urandom_range(1);
    end
    #200 mon = next;
  end

  task automatic report(input string name, input logic ok, input string detail = "");
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s %s", name, detail);
      failures++;
    end
  endtask

  task automatic scan(output int cycles);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = -1;
    for (int n = 1; n <= SCAN_LIMIT; n++) begin
      @(negedge clk);
      if (!busy) begin
        cycles = n;
        break;
      end
    end
  endtask

  // EXPECTED FIRST HITS
  // Steps from mid threshold, pad referred, in each swap state.
  function automatic int upper_hit(input logic swapped);
    if (!swapped) return int'($ceil((upper_inner + offset_mv) / 5.0));
    return int'($floor((upper_inner - offset_mv) / 5.0)) + 1;
  endfunction

  function automatic int lower_hit(input logic swapped);
    if (!swapped) return int'($ceil((lower_inner + offset_mv) / 5.0)) - 1;
    return int'($floor((lower_inner - offset_mv) / 5.0));
  endfunction

  task automatic edges_found(input string name, input int ph, input int bits_late, input real offset);
    int cycles, s0, s1, t0, t1;
    phase = 2'(ph);
    latency = bits_late;
    offset_mv = offset;
    scan(cycles);
    s0 = upper_hit(0);
    s1 = upper_hit(1);
    t0 = lower_hit(0);
    t1 = lower_hit(1);
    $display("%s: %0d cycles, upper %0d (%0d %0d) lower %0d (%0d %0d) in 2.5 mV",
             name, cycles, $signed(upper_edge), upper_straight, upper_swapped,
             $signed(lower_edge), lower_straight, lower_swapped);
    report({name, "_aligned"}, cycles > 0 && done && aligned && mon_ph == 2'(ph));
    report({name, "_codes"}, upper_straight == 7'(64 + s0) && upper_swapped == 7'(64 - s1)
           && lower_straight == 7'(64 + t0) && lower_swapped == 7'(64 - t1),
           $sformatf("want %0d %0d %0d %0d", 64 + s0, 64 - s1, 64 + t0, 64 - t1));
    report({name, "_edges"}, upper_valid && lower_valid
           && $signed(upper_edge) == s0 + s1 - 1 && $signed(lower_edge) == t0 + t1 + 1
           && 2.5 * $signed(upper_edge) - upper_inner <= 5.0
           && 2.5 * $signed(upper_edge) - upper_inner >= -5.0
           && 2.5 * $signed(lower_edge) - lower_inner <= 5.0
           && 2.5 * $signed(lower_edge) - lower_inner >= -5.0,
           $sformatf("upper %0d lower %0d", $signed(upper_edge), $signed(lower_edge)));
  endtask

  initial begin
    int cycles;
    logic [6:0] lfsr;

    // PRBS7 PERIOD, FROM ANOTHER SEED THAN THE LOGIC USES
    lfsr = 7'h5a;
    for (int n = 0; n < 127; n++) begin
      stream[n] = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[5:0], stream[n]};
    end

    // RESET
    #(PERIOD / 4) rstn = 1'b0;
    #(PERIOD * 2);
    report("known_in_reset", !$isunknown(mon_thr) && !$isunknown(mon_swap) && !$isunknown(mon_ph)
           && !$isunknown(done) && !$isunknown(upper_edge) && mon_thr == 7'd64 && !busy && !done);
    @(negedge clk) rstn = 1'b1;

    // EDGES WITH OFFSET
    upper_inner = 152.3;
    lower_inner = -148.1;
    edges_found("offset_plus", 0, 5, 27.4);
    edges_found("offset_minus_phase_3", 3, 77, -33.1);
    edges_found("phase_1", 1, 126, 4.2);

    // The swapped upper state starts above the edge, so its walk goes inward
    upper_inner = 21.2;
    lower_inner = -120.7;
    edges_found("inward_walk", 2, 40, 38.3);

    // NO EDGE IN RANGE
    // 301 mV plus 43 mV of offset is beyond 315 mV in one state, and 280 plus
    // 32.5 mV lands on the end code, which is never an edge either.
    upper_inner = 301.2;
    upper_outer = 330.0;
    lower_inner = -290.4;
    lower_outer = -330.0;
    offset_mv = 42.6;
    scan(cycles);
    report("no_edge_beyond_range", done && aligned && !upper_valid && !lower_valid
           && upper_straight == 7'd0 && lower_swapped == 7'd0 && upper_edge == '0 && lower_edge == '0,
           $sformatf("valid %b%b codes %0d %0d", upper_valid, lower_valid, upper_straight, lower_swapped));
    upper_inner = 280.0;
    offset_mv = 32.5;
    scan(cycles);
    report("no_edge_at_end_code", done && aligned && !upper_valid && upper_straight == 7'd0,
           $sformatf("valid %b code %0d", upper_valid, upper_straight));

    // NO ALIGNMENT
    upper_inner = 150.0;
    upper_outer = 250.0;
    lower_inner = -150.0;
    lower_outer = -250.0;
    offset_mv = 0.0;
    garbage = 1'b1;
    scan(cycles);
    report("no_alignment", cycles > 0 && done && !aligned && !upper_valid && !lower_valid,
           $sformatf("%0d cycles aligned %0b", cycles, aligned));
    garbage = 1'b0;

    // CLEAR STOPS AND CLEARS
    edges_found("before_clear", 0, 9, 0.0);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (600) @(negedge clk);
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    @(negedge clk);
    report("clear_stops_scan", !busy && !done && !aligned && !upper_valid && !lower_valid
           && upper_edge == '0 && mon_thr == 7'd64 && !mon_swap);

    report("never_code_zero", bad_codes == 0, $sformatf("%0d cycles at code 0", bad_codes));

    $display("failures = %0d", failures);
    $display("DONE");
    $finish;
  end

endmodule
