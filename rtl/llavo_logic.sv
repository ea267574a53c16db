// Logic top of the Llavo slice on clk_ser.
`timescale 1ps / 1ps

module llavo_logic (
  input  logic        clk,                // clk_ser, the slice's ckdiv4
  input  logic        rstn,               // the slice's reset pin
  input  logic [31:0] core_word,
  output logic        word_en,
  output logic [15:0] d,                  // d[0] sent first
  output logic [5:0]  dcc_i, dcc_q, qtrim_q,
  output logic        ddi_swap, ddi_clk,
  input  logic        ddi_out,
  output logic        ddq_swap, ddq_clk,
  input  logic        ddq_out,
  output logic        qd_swap, qd_clk,
  input  logic        qd_out,
  output logic [23:0] seg_c, seg_cb, seg_p, seg_pb, seg_l, seg_lb,
  output logic [4:0]  tail,
  output logic [6:0]  mon_thr,
  output logic        mon_swap,
  output logic [1:0]  mon_ph,
  input  logic [3:0]  mon,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        ready,
  output logic [2:0]  locked,             // {quad, q, i}
  output logic [2:0]  flag,               // {quad, q, i}
  output logic        taps_loaded
);

  logic        logic_rstn;
  logic        pattern;
  logic        select_prbs;
  logic        retrain;
  logic        seq_busy;
  logic        taps_load;
  logic [2:0]  loop_start, loop_abort, loop_done, loop_locked, loop_flag;

  logic        scan_start, scan_clear, scan_busy, scan_done, scan_aligned;
  logic [1:0]  scan_phase;
  logic        upper_valid, lower_valid;
  logic [7:0]  upper_edge, lower_edge;
  logic [6:0]  upper_straight, upper_swapped, lower_straight, lower_swapped;

  logic        check_lock;
  logic [31:0] check_bits, check_errors;

  // DATA PATH AND RESET
  // The data path holds the reset synchroniser, so its ready output is the
  // released reset of everything else here.
  llavo_txdata txdata (
    .clk         (clk),
    .rstn        (rstn),
    .select_prbs (select_prbs),
    .pattern     (pattern),
    .core_word   (core_word),
    .word_en     (word_en),
    .ready       (logic_rstn),
    .d           (d)
  );

  // The checker watches d, so it checks the generator, or a PRBS sent by the core
  prbs_check loopback (
    .clk          (clk),
    .rstn         (logic_rstn),
    .valid        (1'b1),
    .pattern      (pattern),
    .data         (d),
    .lock         (check_lock),
    .bits_checked (check_bits),
    .errors       (check_errors)
  );

  // REGISTERS
  regs registers (
    .clk            (clk),
    .rstn           (logic_rstn),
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
    .taps_loaded    (taps_load),
    .taps_applied   (taps_loaded),
    .seg_c          (seg_c),
    .seg_cb         (seg_cb),
    .seg_p          (seg_p),
    .seg_pb         (seg_pb),
    .seg_l          (seg_l),
    .seg_lb         (seg_lb),
    .tail           (tail),
    .ready          (ready),
    .locked         (locked),
    .flag           (flag),
    .seq_busy       (seq_busy),
    .dcc_i          (dcc_i),
    .dcc_q          (dcc_q),
    .qtrim_q        (qtrim_q),
    .scan_busy      (scan_busy),
    .scan_done      (scan_done),
    .scan_aligned   (scan_aligned),
    .upper_valid    (upper_valid),
    .lower_valid    (lower_valid),
    .upper_edge     (upper_edge),
    .lower_edge     (lower_edge),
    .upper_straight (upper_straight),
    .upper_swapped  (upper_swapped),
    .lower_straight (lower_straight),
    .lower_swapped  (lower_swapped),
    .check_lock     (check_lock),
    .check_bits     (check_bits),
    .check_errors   (check_errors)
  );

  // BRING-UP
  sequencer bringup (
    .clk         (clk),
    .rstn        (logic_rstn),
    .retrain     (retrain),
    .loop_done   (loop_done),
    .loop_locked (loop_locked),
    .loop_flag   (loop_flag),
    .loop_start  (loop_start),
    .loop_abort  (loop_abort),
    .locked      (locked),
    .flag        (flag),
    .taps_loaded (taps_load),
    .ready       (ready),
    .busy        (seq_busy)
  );

  // TRIM LOOPS
  dutyloop loop_i (
    .clk      (clk),
    .rstn     (logic_rstn),
    .start    (loop_start[0]),
    .abort    (loop_abort[0]),
    .det_out  (ddi_out),
    .det_swap (ddi_swap),
    .det_clk  (ddi_clk),
    .code     (dcc_i),
    .done     (loop_done[0]),
    .locked   (loop_locked[0]),
    .flag     (loop_flag[0])
  );

  dutyloop loop_q (
    .clk      (clk),
    .rstn     (logic_rstn),
    .start    (loop_start[1]),
    .abort    (loop_abort[1]),
    .det_out  (ddq_out),
    .det_swap (ddq_swap),
    .det_clk  (ddq_clk),
    .code     (dcc_q),
    .done     (loop_done[1]),
    .locked   (loop_locked[1]),
    .flag     (loop_flag[1])
  );

  dutyloop loop_quad (
    .clk      (clk),
    .rstn     (logic_rstn),
    .start    (loop_start[2]),
    .abort    (loop_abort[2]),
    .det_out  (qd_out),
    .det_swap (qd_swap),
    .det_clk  (qd_clk),
    .code     (qtrim_q),
    .done     (loop_done[2]),
    .locked   (loop_locked[2]),
    .flag     (loop_flag[2])
  );

  // THRESHOLD SCAN
  tscan scan (
    .clk            (clk),
    .rstn           (logic_rstn),
    .start          (scan_start),
    .clear          (scan_clear),
    .phase          (scan_phase),
    .mon            (mon),
    .mon_thr        (mon_thr),
    .mon_swap       (mon_swap),
    .mon_ph         (mon_ph),
    .busy           (scan_busy),
    .done           (scan_done),
    .aligned        (scan_aligned),
    .upper_valid    (upper_valid),
    .lower_valid    (lower_valid),
    .upper_edge     (upper_edge),
    .lower_edge     (lower_edge),
    .upper_straight (upper_straight),
    .upper_swapped  (upper_swapped),
    .lower_straight (lower_straight),
    .lower_swapped  (lower_swapped)
  );

endmodule
