`timescale 1ps / 1ps

module tb_dutyloop;

  localparam time PERIOD = 640;
  localparam int SETTLE_CYCLES = 16;
  localparam int SEARCH_LIMIT = 3400;     // the sequencer's time-out

  logic       clk = 1'b0;
  logic       rstn = 1'b1;
  logic       start = 1'b0;
  logic       abort = 1'b0;
  logic       det_out = 1'b0;
  logic       det_swap;
  logic       det_clk;
  logic [5:0] code;
  logic       done;
  logic       locked;
  logic       flag;

  int failures = 0;

  always #(PERIOD / 2) clk = !clk;

  dutyloop #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
    .clk      (clk),
    .rstn     (rstn),
    .start    (start),
    .abort    (abort),
    .det_out  (det_out),
    .det_swap (det_swap),
    .det_clk  (det_clk),
    .code     (code),
    .done     (done),
    .locked   (locked),
    .flag     (flag)
  );

  // DETECTOR
  // Linear around a balance code, with an input offset. The answer is unknown
  // until two cycles after the strobe, and stays unknown for the first decision
  // after a code or swap change, so a loop that reads early or keeps that
  // decision carries x into its code.
  real  balance = 32.0;
  real  mv_per_code = 5.0;
  real  offset_mv = 0.0;
  int   stuck = -1;                       // 0 or 1 for a detector that never flips

  int   cycle = 0;
  int   last_change = 0;
  int   last_strobe = -100;
  int   strobe_rise = 0;
  logic changed = 1'b0;
  int   timing_errors = 0;
  int   settle_errors = 0;
  int   strobes = 0;

  always @(posedge clk) cycle <= cycle + 1;

  always @(code or det_swap) begin
    last_change = cycle;
    changed = 1'b1;
  end

  always @(posedge det_clk) begin
    real signal;
    logic answer;
    logic poisoned;
    strobes++;
    strobe_rise = cycle;
    if (cycle - last_strobe < 4) timing_errors++;
    if (cycle - last_change < SETTLE_CYCLES) settle_errors++;
    last_strobe = cycle;
    poisoned = changed;
    changed = 1'b0;

    signal = mv_per_code * (real'(code) - balance);
    answer = ((det_swap ? -signal : signal) + offset_mv) > 0.0;
    if (stuck >= 0) answer = stuck[0];
    det_out = 1'bx;
    #(2 * PERIOD - 10);
    det_out = poisoned ? 1'bx : answer;
  end

  always @(negedge det_clk) begin
    if (strobes > 0 && cycle - strobe_rise != 1) timing_errors++;
  end

  task automatic report(input string name, input logic ok, input string detail = "");
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s %s", name, detail);
      failures++;
    end
  endtask

  // One search from the current code; returns the cycles it took, or -1.
  task automatic search(output int cycles);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = -1;
    for (int n = 1; n <= SEARCH_LIMIT; n++) begin
      @(negedge clk);
      if (done) begin
        cycles = n;
        break;
      end
    end
  endtask

  task automatic locks_near(input string name, input real at, input real gain, input real offset,
                            output int final_code);
    int cycles;
    real miss;
    balance = at;
    mv_per_code = gain;
    offset_mv = offset;
    stuck = -1;
    search(cycles);
    miss = real'(code) - at;
    final_code = int'(code);
    $display("%s: code %0d for balance %.2f, %0d cycles", name, code, at, cycles);
    report(name, cycles > 0 && locked && !flag && miss < 1.0 && miss > -1.0,
           $sformatf("code %0d balance %.2f locked %0b flag %0b cycles %0d",
                     code, at, locked, flag, cycles));
  endtask

  task automatic flags(input string name, input real at, input int stuck_level);
    int cycles;
    balance = at;
    mv_per_code = 5.0;
    offset_mv = 0.0;
    stuck = stuck_level;
    search(cycles);
    report(name, cycles > 0 && flag && !locked && code == 6'd32,
           $sformatf("code %0d locked %0b flag %0b cycles %0d", code, locked, flag, cycles));
  endtask

  initial begin
    int code_zero, code_plus, code_minus, code_other, cycles;

    // RESET
    #(PERIOD / 4) rstn = 1'b0;
    #(PERIOD * 2);
    report("known_in_reset", !$isunknown(code) && code == 6'd32 && det_clk === 1'b0
           && det_swap === 1'b0 && done === 1'b0 && locked === 1'b0 && flag === 1'b0);
    @(negedge clk) rstn = 1'b1;

    // OFFSET CANCELS
    // Duty loop gain about 5 mV a code: 20 mV is four codes of offset.
    locks_near("offset_0", 20.4, 5.0, 0.0, code_zero);
    abort_to_centre();
    locks_near("offset_plus_20mv", 20.4, 5.0, 20.0, code_plus);
    abort_to_centre();
    locks_near("offset_minus_20mv", 20.4, 5.0, -20.0, code_minus);
    report("offset_independent", code_plus == code_zero && code_minus == code_zero,
           $sformatf("codes %0d %0d %0d", code_zero, code_plus, code_minus));
    abort_to_centre();
    locks_near("upper_half", 45.7, 5.0, 30.0, code_other);

    // QUADRATURE GAIN
    // About 2 mV a qtrim code, so a 30 mV offset is 15 codes each way.
    abort_to_centre();
    locks_near("quad_offset_30mv", 27.8, 2.0, 30.0, code_other);
    abort_to_centre();
    locks_near("quad_offset_minus_30mv", 36.2, 2.0, -30.0, code_other);

    // RESTART FROM THE LOCKED CODE
    locks_near("restart_from_code", 36.2, 2.0, -30.0, code_other);

    // NEAR THE ENDS
    abort_to_centre();
    locks_near("near_low_end", 2.6, 5.0, 0.0, code_other);
    abort_to_centre();
    locks_near("near_high_end", 60.4, 5.0, 0.0, code_other);

    // FLAGS
    abort_to_centre();
    flags("never_flips_low", 20.0, 0);
    flags("never_flips_high", 20.0, 1);
    flags("beyond_low_end", -6.0, -1);
    flags("beyond_high_end", 70.0, -1);
    balance = 62.0;
    mv_per_code = 5.0;
    offset_mv = 20.0;
    stuck = -1;
    search(cycles);
    report("offset_beyond_end", flag && !locked, $sformatf("code %0d locked %0b", code, locked));

    // ABORT
    balance = 10.0;
    offset_mv = 0.0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (200) @(negedge clk);
    abort = 1'b1;
    @(negedge clk) abort = 1'b0;
    repeat (3 * SETTLE_CYCLES) @(negedge clk);
    report("abort_to_centre", code == 6'd32 && !det_swap && !det_clk && !locked && !flag);

    // DECISION TIMING
    report("strobe_timing", timing_errors == 0 && strobes > 100,
           $sformatf("%0d errors in %0d strobes", timing_errors, strobes));
    report("settled_before_strobe", settle_errors == 0,
           $sformatf("%0d strobes inside the settling time", settle_errors));

    $display("failures = %0d", failures);
    $display("DONE");
    $finish;
  end

  task automatic abort_to_centre();
    @(negedge clk) abort = 1'b1;
    @(negedge clk) abort = 1'b0;
  endtask

endmodule
