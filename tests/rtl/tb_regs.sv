`timescale 1ps / 1ps

module tb_regs;

  localparam time PERIOD = 640;

  logic        clk = 1'b0;
  logic        rstn = 1'b1;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        retrain, pattern, select_prbs, scan_start, scan_clear;
  logic [1:0]  scan_phase;
  logic        taps_loaded = 1'b0;
  logic        taps_applied;
  logic [23:0] seg_c, seg_cb, seg_p, seg_pb, seg_l, seg_lb;
  logic [4:0]  tail;

  int failures = 0;

  always #(PERIOD / 2) clk = !clk;

  regs dut (
    .clk            (clk),
    .rstn           (rstn),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .retrain        (retrain),
    .pattern        (pattern),
    .select_prbs    (select_prbs),
    .scan_start     (scan_start),
    .scan_clear     (scan_clear),
    .scan_phase     (scan_phase),
    .taps_loaded    (taps_loaded),
    .taps_applied   (taps_applied),
    .seg_c          (seg_c),
    .seg_cb         (seg_cb),
    .seg_p          (seg_p),
    .seg_pb         (seg_pb),
    .seg_l          (seg_l),
    .seg_lb         (seg_lb),
    .tail           (tail),
    .ready          (1'b1),
    .locked         (3'b101),
    .flag           (3'b010),
    .seq_busy       (1'b0),
    .dcc_i          (6'd21),
    .dcc_q          (6'd45),
    .qtrim_q        (6'd28),
    .scan_busy      (1'b0),
    .scan_done      (1'b1),
    .scan_aligned   (1'b1),
    .upper_valid    (1'b1),
    .lower_valid    (1'b0),
    .upper_edge     (8'sd61),
    .lower_edge     (-8'sd59),
    .upper_straight (7'd100),
    .upper_swapped  (7'd39),
    .lower_straight (7'd30),
    .lower_swapped  (7'd95),
    .check_lock     (1'b1),
    .check_bits     (32'h0003_1234),
    .check_errors   (32'd0)
  );

  // TABLE
  // Nc/Np/Nl of the twelve settings, lift making up the rest of 24.
  int cursor_table [12] = '{24, 23, 22, 21, 20, 19, 16, 17, 15, 16, 15, 16};
  int post_table   [12] = '{ 0,  1,  2,  3,  4,  5,  5,  6,  6,  7,  7,  8};

  task automatic report(input string name, input logic ok, input string detail = "");
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s %s", name, detail);
      failures++;
    end
  endtask

  // Pulse widths after a control write: {scan_clear, scan_start, retrain}, each
  // bit set when that output was high for exactly one of the next four cycles.
  logic [2:0] pulses;

  task automatic write_pulses(input logic [15:0] value);
    int counts [3] = '{0, 0, 0};
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = 4'h0;
    reg_wdata = value;
    for (int n = 0; n < 4; n++) begin
      @(negedge clk);
      reg_we = 1'b0;
      counts[0] += int'(retrain);
      counts[1] += int'(scan_start);
      counts[2] += int'(scan_clear);
    end
    for (int k = 0; k < 3; k++) pulses[k] = (counts[k] == 1);
    for (int k = 0; k < 3; k++) if (counts[k] > 1) pulses[k] = 1'bx;
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  // Every address read once, into bank
  logic [15:0] bank [16];

  task automatic read_all();
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #1;
      bank[a] = reg_rdata;
    end
  endtask

  // Checks the segment pins against the table; returns the number of faults.
  function automatic int check_segments(input int cursor, input int post);
    int faults = 0;
    for (int k = 0; k < 24; k++) begin
      logic want_c, want_p, want_l;
      want_c = k < cursor;
      want_p = k >= cursor && k < cursor + post;
      want_l = k >= cursor + post;
      if (int'(seg_c[k]) + int'(seg_p[k]) + int'(seg_l[k]) != 1) faults++;
      if (seg_c[k] !== want_c || seg_p[k] !== want_p || seg_l[k] !== want_l) faults++;
      if (seg_cb[k] !== !seg_c[k] || seg_pb[k] !== !seg_p[k] || seg_lb[k] !== !seg_l[k]) faults++;
    end
    return faults;
  endfunction

  initial begin
    int faults;
    logic [15:0] value;

    // RESET AND SAFE SETTING
    #(PERIOD / 4) rstn = 1'b0;
    #(PERIOD * 2);
    report("known_in_reset", !$isunknown(seg_c) && !$isunknown(seg_p) && !$isunknown(seg_l)
           && !$isunknown(seg_cb) && !$isunknown(seg_pb) && !$isunknown(seg_lb)
           && !$isunknown(tail) && !$isunknown(retrain) && !$isunknown(scan_start));
    @(negedge clk) rstn = 1'b1;
    repeat (2) @(negedge clk);
    report("safe_all_lift", check_segments(0, 0) == 0 && tail == 5'd25,
           $sformatf("seg_l %h tail %0d", seg_l, tail));
    read_all();
    report("defaults", bank[1] == 16'd11 && bank[2] == 16'd25 && bank[0] == 16'h0004
           && pattern == 1'b0 && select_prbs == 1'b1,
           $sformatf("ffe %0d tail %0d control %h", bank[1], bank[2], bank[0]));

    // Writes before the tap load change nothing on the pins
    write(4'h1, 16'd0);
    write(4'h2, 16'd19);
    repeat (2) @(negedge clk);
    report("safe_until_taps_load", check_segments(0, 0) == 0 && tail == 5'd25);

    // TAP LOAD, DEFAULT SETTING
    write(4'h1, 16'd11);
    write(4'h2, 16'd25);
    @(negedge clk) taps_loaded = 1'b1;
    repeat (2) @(negedge clk);
    report("default_16_8_0", check_segments(16, 8) == 0 && tail == 5'd25 && taps_applied);

    // EVERY SETTING
    faults = 0;
    for (int n = 0; n < 12; n++) begin
      int f;
      write(4'h1, 16'(n));
      @(negedge clk);
      f = check_segments(cursor_table[n], post_table[n]);
      if (f != 0) $display("setting %0d: %0d faults", n, f);
      read_all();
      if (bank[1] != 16'(n)) f++;
      faults += f;
    end
    report("twelve_settings_decode", faults == 0, $sformatf("%0d faults", faults));

    write(4'h1, 16'd15);
    @(negedge clk);
    read_all();
    report("setting_saturates", bank[1] == 16'd11 && check_segments(16, 8) == 0);

    write(4'h2, 16'd19);
    @(negedge clk);
    read_all();
    report("tail_written", tail == 5'd19 && bank[2] == 16'd19);

    @(negedge clk) taps_loaded = 1'b0;
    repeat (2) @(negedge clk);
    report("unload_back_to_safe", check_segments(0, 0) == 0 && tail == 5'd25 && !taps_applied);

    // CONTROL PULSES
    write_pulses(16'h0005);
    report("retrain_one_cycle", pulses == 3'b001, $sformatf("pulses %b", pulses));
    write_pulses(16'h0006);
    report("pattern_change_clears_scan", pulses == 3'b100 && pattern == 1'b1,
           $sformatf("pulses %b", pulses));
    write_pulses(16'h000e);
    report("scan_start_one_cycle", pulses == 3'b010, $sformatf("pulses %b", pulses));
    read_all();
    report("control_reads_back", bank[0] == 16'h0006);
    write(4'h0, 16'h0004);
    write(4'h3, 16'h0002);
    read_all();
    report("scan_phase", scan_phase == 2'd2 && bank[3] == 16'd2);

    // STATUS READ-BACK
    read_all();
    value = bank[4];
    report("status", value == {7'd0, 1'b0, 1'b0, 3'b010, 3'b101, 1'b1}, $sformatf("%h", value));
    report("codes", bank[5] == {2'd0, 6'd45, 2'd0, 6'd21} && bank[6] == {3'd0, 5'd25, 2'd0, 6'd28},
           $sformatf("%h %h", bank[5], bank[6]));
    report("scan_status", bank[7] == 16'b0_1110 && bank[8] == {8'hc5, 8'h3d}
           && bank[9] == {1'b0, 7'd39, 1'b0, 7'd100} && bank[10] == {1'b0, 7'd95, 1'b0, 7'd30},
           $sformatf("%h %h %h %h", bank[7], bank[8], bank[9], bank[10]));
    report("checker_status", bank[11] == 16'd3 && bank[12] == 16'd0 && bank[13] == 16'd3);
    report("unused_reads_zero", bank[14] == '0 && bank[15] == '0);

    $display("failures = %0d", failures);
    $display("DONE");
    $finish;
  end

endmodule
