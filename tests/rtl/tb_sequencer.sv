`timescale 1ps / 1ps

module tb_sequencer;

  localparam time PERIOD = 640;
  localparam int TIMEOUT = 3400;
  localparam int NEVER = -1;

  logic       clk = 1'b0;
  logic       rstn = 1'b1;
  logic       retrain = 1'b0;
  logic [2:0] loop_done = '0;
  logic [2:0] loop_locked = '0;
  logic [2:0] loop_flag = '0;
  logic [2:0] loop_start;
  logic [2:0] loop_abort;
  logic [2:0] locked;
  logic [2:0] flag;
  logic       taps_loaded;
  logic       ready;
  logic       busy;

  int failures = 0;

  always #(PERIOD / 2) clk = !clk;

  sequencer dut (
    .clk         (clk),
    .rstn        (rstn),
    .retrain     (retrain),
    .loop_done   (loop_done),
    .loop_locked (loop_locked),
    .loop_flag   (loop_flag),
    .loop_start  (loop_start),
    .loop_abort  (loop_abort),
    .locked      (locked),
    .flag        (flag),
    .taps_loaded (taps_loaded),
    .ready       (ready),
    .busy        (busy)
  );

  // STUB LOOPS
  // Each finishes a set number of cycles after its start, with a set result.
  int   cycle = 0;
  int   delay [3] = '{100, 100, 100};
  logic result_locked [3] = '{1'b1, 1'b1, 1'b1};
  int   remaining [3] = '{-1, -1, -1};
  int   started [3];
  int   finished [3];
  int   aborted [3];
  int   loaded_at;
  int   ready_at;
  int   start_pulses [3];
  int   base = 0;                         // cycle of the last reset release

  always @(posedge clk) begin
    cycle <= cycle + 1;
    loop_done <= '0;
    for (int k = 0; k < 3; k++) begin
      if (loop_abort[k]) begin
        remaining[k] = -1;
        aborted[k] = cycle;
      end else if (loop_start[k]) begin
        remaining[k] = delay[k];
        started[k] = cycle;
        start_pulses[k]++;
      end else if (remaining[k] > 0) begin
        remaining[k]--;
      end else if (remaining[k] == 0) begin
        remaining[k] = -1;
        loop_done[k] <= 1'b1;
        loop_locked[k] <= result_locked[k];
        loop_flag[k] <= !result_locked[k];
        finished[k] = cycle;
      end
    end
    if (taps_loaded && loaded_at < 0) loaded_at = cycle;
    if (ready && ready_at < 0) ready_at = cycle;
  end

  task automatic report(input string name, input logic ok, input string detail = "");
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s %s", name, detail);
      failures++;
    end
  endtask

  task automatic clear_marks();
    for (int k = 0; k < 3; k++) begin
      started[k] = -1;
      finished[k] = -1;
      aborted[k] = -1;
      start_pulses[k] = 0;
    end
    loaded_at = -1;
    ready_at = -1;
  endtask

  task automatic run(input int delay_i, input int delay_q, input int delay_quad,
                     input logic [2:0] results);
    delay = '{delay_i, delay_q, delay_quad};
    result_locked = '{results[0], results[1], results[2]};
    clear_marks();
    @(negedge clk) rstn = 1'b0;
    @(negedge clk) rstn = 1'b1;
    base = cycle;
    repeat (2 * TIMEOUT + 100) @(negedge clk);
  endtask

  initial begin
    // RESET
    #(PERIOD / 4) rstn = 1'b0;
    #(PERIOD * 2);
    report("known_in_reset", !$isunknown(loop_start) && !$isunknown(loop_abort)
           && !$isunknown(locked) && !$isunknown(flag) && !$isunknown(ready)
           && !$isunknown(taps_loaded) && locked == '0 && flag == '0 && !ready && !taps_loaded);

    // NORMAL ORDER
    run(300, 500, 700, 3'b111);
    report("duty_loops_start_together", started[0] >= 0 && started[0] == started[1] && started[0] - base < 4,
           $sformatf("I at %0d, Q at %0d", started[0] - base, started[1] - base));
    report("quad_after_both_duty", started[2] > finished[0] && started[2] > finished[1],
           $sformatf("quad at %0d, I done %0d, Q done %0d", started[2], finished[0], finished[1]));
    report("taps_after_quad", loaded_at > finished[2] && finished[2] > 0,
           $sformatf("taps at %0d, quad done %0d", loaded_at, finished[2]));
    report("ready_after_taps", ready && ready_at >= loaded_at && locked == 3'b111 && flag == '0,
           $sformatf("ready %0b at %0d locked %b flag %b", ready, ready_at, locked, flag));
    report("each_loop_once", start_pulses[0] == 1 && start_pulses[1] == 1 && start_pulses[2] == 1);

    // A FLAGGED LOOP
    run(300, 200, 100, 3'b110);
    report("flagged_loop_not_ready", !ready && taps_loaded && locked == 3'b110 && flag == 3'b001,
           $sformatf("ready %0b taps %0b locked %b flag %b", ready, taps_loaded, locked, flag));

    // TIME-OUTS
    run(300, NEVER, 100, 3'b111);
    report("duty_timeout_flags_q", flag == 3'b010 && locked == 3'b101 && !ready && taps_loaded,
           $sformatf("locked %b flag %b", locked, flag));
    report("duty_timeout_aborts_q", aborted[1] - base >= TIMEOUT && aborted[1] - base <= TIMEOUT + 4 && aborted[0] < 0,
           $sformatf("Q aborted at %0d, I at %0d", aborted[1] - base, aborted[0]));
    report("quad_runs_after_timeout", started[2] > aborted[1] && finished[2] > 0);

    run(300, 300, NEVER, 3'b111);
    report("quad_timeout_flags", flag == 3'b100 && locked == 3'b011 && !ready && taps_loaded,
           $sformatf("locked %b flag %b", locked, flag));
    report("quad_timeout_length", aborted[2] - started[2] >= TIMEOUT && aborted[2] - started[2] <= TIMEOUT + 4,
           $sformatf("%0d cycles", aborted[2] - started[2]));

    run(NEVER, NEVER, NEVER, 3'b111);
    report("all_timeouts_finish", flag == 3'b111 && locked == '0 && taps_loaded && !ready
           && loaded_at > 0 && loaded_at - base < 2 * TIMEOUT + 16,
           $sformatf("flag %b taps at %0d", flag, loaded_at - base));

    // RETRAIN
    run(300, 500, 700, 3'b111);
    clear_marks();
    @(negedge clk) retrain = 1'b1;
    @(negedge clk) retrain = 1'b0;
    @(negedge clk);
    report("retrain_drops_ready", !ready && !taps_loaded && locked == '0 && flag == '0);
    repeat (2000) @(negedge clk);
    report("retrain_runs_again", ready && locked == 3'b111 && start_pulses[0] == 1
           && start_pulses[1] == 1 && start_pulses[2] == 1 && started[2] > finished[1]);

    // Retrain in the middle of the quadrature step
    clear_marks();
    delay = '{300, 300, 1000};
    @(negedge clk) retrain = 1'b1;
    @(negedge clk) retrain = 1'b0;
    repeat (700) @(negedge clk);
    clear_marks();
    @(negedge clk) retrain = 1'b1;
    @(negedge clk) retrain = 1'b0;
    repeat (3000) @(negedge clk);
    report("retrain_mid_quad", ready && aborted[2] >= 0 && start_pulses[0] == 1 && start_pulses[2] == 1,
           $sformatf("ready %0b aborted %0d starts %0d", ready, aborted[2], start_pulses[0]));

    $display("failures = %0d", failures);
    $display("DONE");
    $finish;
  end

endmodule
