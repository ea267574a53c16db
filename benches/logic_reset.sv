`timescale 1ps / 1ps

module logic_reset;

  localparam time PERIOD = 640;
  localparam int HOLD_CYCLES = 8;
  localparam int RUN_CYCLES = 64;

  logic        clk = 1'b0;
  logic        rstn = 1'b1;
  logic [3:0]  reg_addr = '0;

  logic        word_en;
  logic [15:0] d;
  logic [5:0]  dcc_i, dcc_q, qtrim_q;
  logic        ddi_swap, ddi_clk, ddq_swap, ddq_clk, qd_swap, qd_clk;
  logic [23:0] seg_c, seg_cb, seg_p, seg_pb, seg_l, seg_lb;
  logic [4:0]  tail;
  logic [6:0]  mon_thr;
  logic        mon_swap;
  logic [1:0]  mon_ph;
  logic [15:0] reg_rdata;
  logic        ready;
  logic [2:0]  locked, flag;
  logic        taps_loaded;

  always #(PERIOD / 2) clk = !clk;

  llavo_logic dut (
    .clk         (clk),
    .rstn        (rstn),
    .core_word   (32'd0),
    .word_en     (word_en),
    .d           (d),
    .dcc_i       (dcc_i),
    .dcc_q       (dcc_q),
    .qtrim_q     (qtrim_q),
    .ddi_swap    (ddi_swap),
    .ddi_clk     (ddi_clk),
    .ddi_out     (1'b0),
    .ddq_swap    (ddq_swap),
    .ddq_clk     (ddq_clk),
    .ddq_out     (1'b0),
    .qd_swap     (qd_swap),
    .qd_clk      (qd_clk),
    .qd_out      (1'b0),
    .seg_c       (seg_c),
    .seg_cb      (seg_cb),
    .seg_p       (seg_p),
    .seg_pb      (seg_pb),
    .seg_l       (seg_l),
    .seg_lb      (seg_lb),
    .tail        (tail),
    .mon_thr     (mon_thr),
    .mon_swap    (mon_swap),
    .mon_ph      (mon_ph),
    .mon         (4'd0),
    .reg_we      (1'b0),
    .reg_addr    (reg_addr),
    .reg_wdata   (16'd0),
    .reg_rdata   (reg_rdata),
    .ready       (ready),
    .locked      (locked),
    .flag        (flag),
    .taps_loaded (taps_loaded)
  );

  // UNKNOWN BITS
  // Each output is tested bit by bit, because Icarus 13 gets $isunknown wrong on
  // concatenations wider than 64 bits. A bit counts once if it is ever x or z.
  logic [255:0] unknown = '0;
  logic         watching = 1'b0;
  int           total = 0;

  task automatic note(inout int base, input logic [31:0] value, input int width);
    for (int k = 0; k < width; k++) begin
      if ($isunknown(value[k])) unknown[base + k] = 1'b1;
    end
    base += width;
  endtask

  always @(negedge clk) begin
    if (watching) begin
      int base;
      base = 0;
      note(base, 32'(word_en), 1);
      note(base, 32'(d), 16);
      note(base, 32'(dcc_i), 6);
      note(base, 32'(dcc_q), 6);
      note(base, 32'(qtrim_q), 6);
      note(base, 32'(ddi_swap), 1);
      note(base, 32'(ddi_clk), 1);
      note(base, 32'(ddq_swap), 1);
      note(base, 32'(ddq_clk), 1);
      note(base, 32'(qd_swap), 1);
      note(base, 32'(qd_clk), 1);
      note(base, 32'(seg_c), 24);
      note(base, 32'(seg_cb), 24);
      note(base, 32'(seg_p), 24);
      note(base, 32'(seg_pb), 24);
      note(base, 32'(seg_l), 24);
      note(base, 32'(seg_lb), 24);
      note(base, 32'(tail), 5);
      note(base, 32'(mon_thr), 7);
      note(base, 32'(mon_swap), 1);
      note(base, 32'(mon_ph), 2);
      note(base, 32'(reg_rdata), 16);
      note(base, 32'(ready), 1);
      note(base, 32'(locked), 3);
      note(base, 32'(flag), 3);
      note(base, 32'(taps_loaded), 1);
      total = base;
    end
  end

  initial begin
    int count;

    // HOLD AND RELEASE
    // rstn falls after time zero so the asynchronous resets see an edge.
    #(PERIOD / 4) rstn = 1'b0;
    #(PERIOD / 4) watching = 1'b1;
    repeat (HOLD_CYCLES) @(posedge clk);
    @(negedge clk) rstn = 1'b1;

    // Every register address is read once after the release
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(posedge clk);
      reg_addr <= 4'(cycle);
    end
    @(negedge clk);
    watching = 1'b0;

    count = 0;
    for (int k = 0; k < total; k++) count += int'(unknown[k]);
    $display("reset_output_bits = %0d", total);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
