`timescale 1ps / 1ps

module tb_logic;

  localparam time PERIOD = 640;
  localparam int WORD_CLOCK_LIMIT = 4096;

  logic        clk = 1'b0;
  logic        rstn = 1'b1;
  logic        word_en;
  logic [15:0] d;
  logic [5:0]  dcc_i, dcc_q, qtrim_q;
  logic        ddi_swap, ddi_clk, ddq_swap, ddq_clk, qd_swap, qd_clk;
  logic        ddi_out = 1'b0, ddq_out = 1'b0, qd_out = 1'b0;
  logic [23:0] seg_c, seg_cb, seg_p, seg_pb, seg_l, seg_lb;
  logic [4:0]  tail;
  logic [6:0]  mon_thr;
  logic        mon_swap;
  logic [1:0]  mon_ph;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h4;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        ready;
  logic [2:0]  locked, flag;
  logic        taps_loaded;

  int failures = 0;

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
    .ddi_out     (ddi_out),
    .ddq_swap    (ddq_swap),
    .ddq_clk     (ddq_clk),
    .ddq_out     (ddq_out),
    .qd_swap     (qd_swap),
    .qd_clk      (qd_clk),
    .qd_out      (qd_out),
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
    .reg_we      (reg_we),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .ready       (ready),
    .locked      (locked),
    .flag        (flag),
    .taps_loaded (taps_loaded)
  );

  // LINEAR DETECTORS
  // Duty: (8.3 / 2) mV per ps of high-time difference, a dcc step moving each
  // crossing by step_ps. Quadrature: 16.6 mV per ps of skew, a qtrim step
  // delaying Q by qtrim_ps. The answer is valid two cycles after the strobe.
  real duty_i_ps, duty_q_ps, quad_ps;
  real step_ps = 0.3, qtrim_ps = 0.12;
  real offset_i_mv, offset_q_mv, offset_quad_mv;
  int  stuck_quad = -1;

  function automatic real duty_mv(input real error_ps, input logic [5:0] code);
    return 4.15 * (2.0 * error_ps + 4.0 * step_ps * (real'(code) - 32.0));
  endfunction

  function automatic real quad_mv(input logic [5:0] code);
    return 16.6 * (quad_ps + qtrim_ps * (real'(code) - 32.0));
  endfunction

  always @(posedge ddi_clk) begin
    logic answer;
    answer = ((ddi_swap ? -1.0 : 1.0) * duty_mv(duty_i_ps, dcc_i) + offset_i_mv) > 0.0;
    ddi_out = 1'bx;
    #(2 * PERIOD - 10) ddi_out = answer;
  end

  always @(posedge ddq_clk) begin
    logic answer;
    answer = ((ddq_swap ? -1.0 : 1.0) * duty_mv(duty_q_ps, dcc_q) + offset_q_mv) > 0.0;
    ddq_out = 1'bx;
    #(2 * PERIOD - 10) ddq_out = answer;
  end

  always @(posedge qd_clk) begin
    logic answer;
    answer = ((qd_swap ? -1.0 : 1.0) * quad_mv(qtrim_q) + offset_quad_mv) > 0.0;
    if (stuck_quad >= 0) answer = stuck_quad[0];
    qd_out = 1'bx;
    #(2 * PERIOD - 10) qd_out = answer;
  end

  // BRING-UP LENGTH
  int   cycle = 0;
  int   release_cycle = -1;
  int   ready_cycle = -1;
  int   end_cycle = -1;
  int   early_segments = 0;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (dut.logic_rstn && release_cycle < 0) release_cycle = cycle;
    if (ready && ready_cycle < 0) ready_cycle = cycle;
    if (!taps_loaded && (seg_c != '0 || seg_p != '0 || seg_l != '1 || tail != 5'd25)) early_segments++;
  end

  task automatic report(input string name, input logic ok, input string detail = "");
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s %s", name, detail);
      failures++;
    end
  endtask

  // Resets the logic and waits for ready, or for the sequence to end.
  task automatic bring_up(output int word_clocks);
    @(negedge clk) rstn = 1'b0;
    release_cycle = -1;
    ready_cycle = -1;
    end_cycle = -1;
    repeat (4) @(negedge clk);
    rstn = 1'b1;
    for (int n = 0; n < 2 * WORD_CLOCK_LIMIT + 64; n++) begin
      @(negedge clk);
      if (ready || (taps_loaded && n > 8)) begin
        end_cycle = cycle;
        break;
      end
    end
    repeat (4) @(negedge clk);
    word_clocks = (ready_cycle >= 0) ? (ready_cycle - release_cycle + 1) / 2 : -1;
  endtask

  task automatic locks(input string name);
    int word_clocks;
    real balance_i, balance_q, balance_quad;
    bring_up(word_clocks);
    balance_i = 32.0 - duty_i_ps / (2.0 * step_ps);
    balance_q = 32.0 - duty_q_ps / (2.0 * step_ps);
    balance_quad = 32.0 - quad_ps / qtrim_ps;
    $display("%s: bringup_word_clocks = %0d, codes %0d %0d %0d for %.2f %.2f %.2f", name,
             word_clocks, dcc_i, dcc_q, qtrim_q, balance_i, balance_q, balance_quad);
    report({name, "_ready"}, ready && locked == 3'b111 && flag == '0 && taps_loaded
           && word_clocks > 0 && word_clocks <= WORD_CLOCK_LIMIT,
           $sformatf("ready %0b locked %b flag %b word clocks %0d", ready, locked, flag, word_clocks));
    report({name, "_codes"}, near(dcc_i, balance_i) && near(dcc_q, balance_q) && near(qtrim_q, balance_quad));
    report({name, "_taps"}, seg_c == 24'h00ffff && seg_p == 24'hff0000 && seg_l == '0 && tail == 5'd25);
  endtask

  function automatic logic near(input logic [5:0] code, input real balance);
    return (real'(code) - balance) < 1.0 && (real'(code) - balance) > -1.0;
  endfunction

  // PRBS7 ON D
  // The same words as the co-simulated data path: the first one on the sixth
  // edge after rstn rises, from the all-ones seed.
  task automatic check_d();
    logic [6:0] history;
    logic [15:0] want;
    int wrong;
    @(negedge clk) rstn = 1'b0;
    repeat (3) @(negedge clk);
    rstn = 1'b1;
    repeat (6) @(posedge clk);
    history = '1;
    wrong = 0;
    for (int w = 0; w < 40; w++) begin
      #1;
      for (int i = 0; i < 16; i++) begin
        want[i] = history[6] ^ history[5];
        history = {history[5:0], want[i]};
      end
      if (d !== want) wrong++;
      @(posedge clk);
    end
    report("prbs7_on_d", wrong == 0, $sformatf("%0d of 40 words differ", wrong));
  endtask

  initial begin
    int word_clocks;

    check_d();

    // BENCH CASE
    duty_i_ps = 8.0;
    duty_q_ps = -8.0;
    quad_ps = 0.5;
    offset_i_mv = 30.0;
    offset_q_mv = -30.0;
    offset_quad_mv = 30.0;
    locks("bench_case");

    offset_i_mv = -30.0;
    offset_q_mv = 30.0;
    offset_quad_mv = -30.0;
    locks("offsets_reversed");

    duty_i_ps = -8.0;
    duty_q_ps = 0.0;
    step_ps = 0.2;
    offset_i_mv = 0.0;
    offset_q_mv = 20.0;
    offset_quad_mv = 0.0;
    locks("fine_steps");

    // BAD CLOCK
    // 24 ps of duty error is 60 steps of 0.2 ps, beyond the code range.
    duty_i_ps = 24.0;
    bring_up(word_clocks);
    report("bad_clock_flags", !ready && flag == 3'b001 && locked == 3'b110 && taps_loaded
           && dcc_i == 6'd32 && end_cycle - release_cycle < 2 * WORD_CLOCK_LIMIT,
           $sformatf("ready %0b locked %b flag %b taps %0b", ready, locked, flag, taps_loaded));

    // STUCK QUADRATURE DETECTOR
    duty_i_ps = 8.0;
    stuck_quad = 0;
    bring_up(word_clocks);
    report("stuck_quad_flags", !ready && flag == 3'b100 && locked == 3'b011 && taps_loaded,
           $sformatf("locked %b flag %b", locked, flag));
    stuck_quad = -1;

    // RETRAIN FROM THE REGISTER
    locks("before_retrain");
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = 4'h0;
    reg_wdata = 16'h0005;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = 4'h4;
    repeat (2) @(negedge clk);
    report("retrain_unloads_taps", !ready && !taps_loaded && seg_l == '1);
    repeat (2 * WORD_CLOCK_LIMIT) @(negedge clk);
    report("retrain_ready_again", ready && locked == 3'b111 && reg_rdata[0] && reg_rdata[7]);

    report("safe_setting_before_taps", early_segments == 0, $sformatf("%0d cycles", early_segments));

    $display("failures = %0d", failures);
    $display("DONE");
    $finish;
  end

endmodule
