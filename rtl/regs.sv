// Register block with the FFE setting decode onto the driver segments.
`timescale 1ps / 1ps

module regs #(
  parameter logic [3:0] FFE_DEFAULT = 4'd11,
  parameter logic [4:0] TAIL_DEFAULT = 5'd25,
  parameter logic [4:0] TAIL_SAFE = 5'd25
) (
  input  logic        clk,
  input  logic        rstn,

  // BUS
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,          // upper bits reserved
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] reg_rdata,

  // CONTROL
  output logic        retrain,            // one cycle
  output logic        pattern,            // 0 PRBS7, 1 PRBS31
  output logic        select_prbs,
  output logic        scan_start,         // one cycle
  output logic        scan_clear,         // one cycle on a change of pattern or source
  output logic [1:0]  scan_phase,

  // DRIVER PINS
  input  logic        taps_loaded,
  output logic        taps_applied,       // taps_loaded as the pins show it
  output logic [23:0] seg_c, seg_cb, seg_p, seg_pb, seg_l, seg_lb,
  output logic [4:0]  tail,

  // STATUS
  input  logic        ready,
  input  logic [2:0]  locked,
  input  logic [2:0]  flag,
  input  logic        seq_busy,
  input  logic [5:0]  dcc_i, dcc_q, qtrim_q,
  input  logic        scan_busy,
  input  logic        scan_done,
  input  logic        scan_aligned,
  input  logic        upper_valid,
  input  logic        lower_valid,
  input  logic [7:0]  upper_edge,
  input  logic [7:0]  lower_edge,
  input  logic [6:0]  upper_straight, upper_swapped,
  input  logic [6:0]  lower_straight, lower_swapped,
  input  logic        check_lock,
  input  logic [31:0] check_bits,
  input  logic [31:0] check_errors
);

  // ADDRESSES
  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] FFE          = 4'h1;
  localparam logic [3:0] TAIL         = 4'h2;
  localparam logic [3:0] SCAN         = 4'h3;
  localparam logic [3:0] STATUS       = 4'h4;
  localparam logic [3:0] DCC          = 4'h5;
  localparam logic [3:0] QTRIM        = 4'h6;
  localparam logic [3:0] SCAN_STATUS  = 4'h7;
  localparam logic [3:0] EDGES        = 4'h8;
  localparam logic [3:0] UPPER_CODES  = 4'h9;
  localparam logic [3:0] LOWER_CODES  = 4'hA;
  localparam logic [3:0] CHECK_STATUS = 4'hB;
  localparam logic [3:0] CHECK_ERRORS = 4'hC;
  localparam logic [3:0] CHECK_BITS   = 4'hD;

  localparam int SEGMENTS = 24;
  localparam logic [3:0] FFE_LAST = 4'd11;

  logic [3:0] ffe_setting;
  logic [4:0] tail_code;
  logic [4:0] cursor_count;
  logic [4:0] post_count;
  logic       write_control;
  logic [SEGMENTS-1:0] on_cursor;
  logic [SEGMENTS-1:0] on_post;
  logic       check_clean;
  logic [15:0] errors_shown;
  logic [15:0] bits_shown;

  // FFE SETTINGS
  // Nc and Np of the Driver settings table, in de-emphasis order. The rest of the
  // 24 segments are on lift.
  function automatic logic [9:0] setting(input logic [3:0] index);
    case (index)
      4'd0:    return {5'd24, 5'd0};
      4'd1:    return {5'd23, 5'd1};
      4'd2:    return {5'd22, 5'd2};
      4'd3:    return {5'd21, 5'd3};
      4'd4:    return {5'd20, 5'd4};
      4'd5:    return {5'd19, 5'd5};
      4'd6:    return {5'd16, 5'd5};
      4'd7:    return {5'd17, 5'd6};
      4'd8:    return {5'd15, 5'd6};
      4'd9:    return {5'd16, 5'd7};
      4'd10:   return {5'd15, 5'd7};
      default: return {5'd16, 5'd8};
    endcase
  endfunction

  assign {cursor_count, post_count} = setting(ffe_setting);

  // WRITES
  // An FFE setting above the last one is stored as the last one.
  assign write_control = reg_we && reg_addr == CONTROL;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      retrain     <= 1'b0;
      scan_start  <= 1'b0;
      scan_clear  <= 1'b0;
      pattern     <= 1'b0;
      select_prbs <= 1'b1;
      scan_phase  <= '0;
      ffe_setting <= FFE_DEFAULT;
      tail_code   <= TAIL_DEFAULT;
    end else begin
      retrain    <= write_control && reg_wdata[0];
      scan_start <= write_control && reg_wdata[3];
      scan_clear <= write_control && (reg_wdata[1] != pattern || reg_wdata[2] != select_prbs);

      if (write_control) begin
        pattern     <= reg_wdata[1];
        select_prbs <= reg_wdata[2];
      end
      if (reg_we && reg_addr == FFE) ffe_setting <= (reg_wdata[3:0] > FFE_LAST) ? FFE_LAST : reg_wdata[3:0];
      if (reg_we && reg_addr == TAIL) tail_code <= reg_wdata[4:0];
      if (reg_we && reg_addr == SCAN) scan_phase <= reg_wdata[1:0];
    end
  end

  // SEGMENT ENABLES
  always_comb begin
    for (int k = 0; k < SEGMENTS; k++) begin
      on_cursor[k] = taps_loaded && k < int'(cursor_count);
      on_post[k]   = taps_loaded && k >= int'(cursor_count) && k < int'(cursor_count) + int'(post_count);
    end
  end

  // Until the taps load, every segment is on lift at the safe tail code. The
  // driver then sends nothing while the clocks are trimmed, and its supply
  // current and tail bias are already at their running values when data starts.
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      seg_c  <= '0;
      seg_cb <= '1;
      seg_p  <= '0;
      seg_pb <= '1;
      seg_l  <= '1;
      seg_lb <= '0;
      tail   <= TAIL_SAFE;
      taps_applied <= 1'b0;
    end else begin
      seg_c  <= on_cursor;
      seg_cb <= ~on_cursor;
      seg_p  <= on_post;
      seg_pb <= ~on_post;
      seg_l  <= ~(on_cursor | on_post);
      seg_lb <= on_cursor | on_post;
      tail <= taps_loaded ? tail_code : TAIL_SAFE;
      taps_applied <= taps_loaded;
    end
  end

  // READ-BACK
  // Errors saturate at 0xffff, and bits checked are shown in units of 65536.
  assign check_clean  = check_lock && check_bits != '0 && check_errors == '0;
  assign errors_shown = (check_errors[31:16] != '0) ? 16'hffff : check_errors[15:0];
  assign bits_shown   = check_bits[31:16];

  always_comb begin
    case (reg_addr)
      CONTROL:      reg_rdata = {13'd0, select_prbs, pattern, 1'b0};
      FFE:          reg_rdata = {12'd0, ffe_setting};
      TAIL:         reg_rdata = {11'd0, tail_code};
      SCAN:         reg_rdata = {14'd0, scan_phase};
      STATUS:       reg_rdata = {7'd0, seq_busy, taps_applied, flag, locked, ready};
      DCC:          reg_rdata = {2'd0, dcc_q, 2'd0, dcc_i};
      QTRIM:        reg_rdata = {3'd0, tail, 2'd0, qtrim_q};
      SCAN_STATUS:  reg_rdata = {11'd0, lower_valid, upper_valid, scan_aligned, scan_done, scan_busy};
      EDGES:        reg_rdata = {lower_edge, upper_edge};
      UPPER_CODES:  reg_rdata = {1'b0, upper_swapped, 1'b0, upper_straight};
      LOWER_CODES:  reg_rdata = {1'b0, lower_swapped, 1'b0, lower_straight};
      CHECK_STATUS: reg_rdata = {14'd0, check_clean, check_lock};
      CHECK_ERRORS: reg_rdata = errors_shown;
      CHECK_BITS:   reg_rdata = bits_shown;
      default:      reg_rdata = '0;
    endcase
  end

endmodule
