// Real-number model of the slice around the real logic, for cold bring-up and the threshold scan.
`timescale 1ps / 1fs

module llavo_model;

  // PARAMETER FILE
  string keys [$];
  real   values [$];
  string corner = "";
  string params_path;

  function automatic int find_key(input string key);
    foreach (keys[n]) if (keys[n] == key) return n;
    return -1;
  endfunction

  function automatic real get(input string key);
    int n;
    n = find_key(key);
    if (n < 0) $fatal(1, "llavo_model: key %s missing from %s", key, params_path);
    return values[n];
  endfunction

  // Optional keys fall back to a plusarg, then to a default
  function automatic real option(input string key, input string plusarg, input real fallback);
    real value;
    if ($value$plusargs({plusarg, "=%f"}, value)) return value;
    if (find_key(key) >= 0) return values[find_key(key)];
    return fallback;
  endfunction

  // Text ahead of a comment or the line end
  function automatic string strip_comment(input string line);
    for (int n = 0; n < line.len(); n++)
      if (line[n] == "#" || line[n] == 8'd10 || line[n] == 8'd13) begin
        if (n == 0) return "";
        return line.substr(0, n - 1);
      end
    return line;
  endfunction

  function automatic bit is_number(input string text);
    if (text.len() == 0) return 0;
    for (int n = 0; n < text.len(); n++)
      if (text[n] < "0" || text[n] > "9") return 0;
    return 1;
  endfunction

  // delay.PHASE.EDGE.KIND.CODE, split on dots
  task automatic add_delay(input string key, input real value, input int line_number);
    string field, phase_name, edge_name, kind_name, code_name;
    int start, count, phase, direction, kind;
    start = 0;
    count = 0;
    for (int n = 0; n <= key.len(); n++)
      if (n == key.len() || key[n] == ".") begin
        field = "";
        if (n > start) field = key.substr(start, n - 1);
        case (count)
          1: phase_name = field;
          2: edge_name = field;
          3: kind_name = field;
          4: code_name = field;
          default: ;
        endcase
        count++;
        start = n + 1;
      end
    if (count != 5) $fatal(1, "%s:%0d: bad delay key %s", params_path, line_number, key);

    if (phase_name == "p0") phase = 0;
    else if (phase_name == "p90") phase = 1;
    else if (phase_name == "p180") phase = 2;
    else if (phase_name == "p270") phase = 3;
    else $fatal(1, "%s:%0d: bad phase in %s", params_path, line_number, key);
    if (edge_name == "rise") direction = 0;
    else if (edge_name == "fall") direction = 1;
    else $fatal(1, "%s:%0d: bad edge in %s", params_path, line_number, key);
    if (kind_name == "dcc") kind = 0;
    else if (kind_name == "qtrim") kind = 1;
    else $fatal(1, "%s:%0d: bad trim in %s", params_path, line_number, key);
    if (kind == 1 && (phase == 0 || phase == 2))
      $fatal(1, "%s:%0d: the I pair has no qtrim table (%s)", params_path, line_number, key);
    if (!is_number(code_name) || code_name.atoi() > 63)
      $fatal(1, "%s:%0d: code outside 0..63 in %s", params_path, line_number, key);
    clock.add_point(phase, direction, kind, code_name.atoi(), value);
  endtask

  task automatic read_params();
    int    file, line_number, count;
    string line, key, text, extra;
    real   value;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "llavo_model: no +params=FILE");
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "llavo_model: cannot open %s", params_path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      line = strip_comment(line);
      key = "";
      count = $sscanf(line, "%s %s %s", key, text, extra);
      if (count <= 0 || key == "") continue;
      if (count != 2) $fatal(1, "%s:%0d: not a key and a value: %s", params_path, line_number, line);
      if (find_key(key) >= 0 || (key == "corner" && corner != ""))
        $fatal(1, "%s:%0d: %s given twice", params_path, line_number, key);
      if (key == "corner") begin
        corner = text;
        continue;
      end
      if ($sscanf(text, "%f%s", value, extra) != 1 || value != value)
        $fatal(1, "%s:%0d: bad number %s for %s", params_path, line_number, text, key);
      if (key.len() > 6 && key.substr(0, 5) == "delay.") add_delay(key, value, line_number);
      else begin
        keys.push_back(key);
        values.push_back(value);
      end
    end
    $fclose(file);
    if (corner == "") $fatal(1, "llavo_model: key corner missing from %s", params_path);
  endtask

  // CASE
  real duty_i = 8.0, duty_q = -8.0, quad = 0.5;   // bench errors, ps
  real offset_i, offset_q, offset_quad;           // detector offsets, mV
  int  max_cycles = 16384;                        // clk cycles
  int  flag_cycles = 512;                         // run on after a flag
  int  latency = 50;                              // UI from d to the pad
  int  ffe_setting = -1;                          // register default unless given
  bit  dead_link = 0;

  // SLICE
  logic        rstn;
  logic        clk = 1'b0;
  logic [31:0] core_word = '0;
  logic        word_en;
  logic [15:0] d;
  logic [5:0]  dcc_i, dcc_q, qtrim_q;
  logic        ddi_swap, ddi_clk, ddi_out;
  logic        ddq_swap, ddq_clk, ddq_out;
  logic        qd_swap, qd_clk, qd_out;
  logic [23:0] seg_c, seg_cb, seg_p, seg_pb, seg_l, seg_lb;
  logic [4:0]  tail;
  logic [6:0]  mon_thr;
  logic        mon_swap;
  logic [1:0]  mon_ph;
  logic [3:0]  mon;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        ready, taps_loaded;
  logic [2:0]  locked, flag;

  logic tick;
  real  rise_0, rise_90, rise_180, rise_270;
  real  fall_0, fall_90, fall_180, fall_270;
  real  high_0, high_90, high_180, high_270;
  real  ui_0, ui_1, ui_2, ui_3;

  clock_m clock (
    .dcc_i, .dcc_q, .qtrim_q, .tick,
    .rise_0, .rise_90, .rise_180, .rise_270,
    .fall_0, .fall_90, .fall_180, .fall_270,
    .high_0, .high_90, .high_180, .high_270,
    .ui_0, .ui_1, .ui_2, .ui_3
  );

  dutydet_m duty_i_detector (.tick, .high_p(high_0), .high_n(high_180),
                             .swap(ddi_swap), .clk(ddi_clk), .out(ddi_out));

  dutydet_m duty_q_detector (.tick, .high_p(high_90), .high_n(high_270),
                             .swap(ddq_swap), .clk(ddq_clk), .out(ddq_out));

  quaddet_m quad_detector (.tick, .rise_0, .rise_90, .rise_180, .fall_0, .fall_90, .fall_180,
                           .swap(qd_swap), .clk(qd_clk), .out(qd_out));

  monitor_m monitor (.tick, .clk, .d, .thr(mon_thr), .swap(mon_swap), .ph(mon_ph),
                     .rise_0, .rise_90, .rise_180, .rise_270, .mon);

  llavo_logic logic_top (
    .clk, .rstn, .core_word, .word_en, .d,
    .dcc_i, .dcc_q, .qtrim_q,
    .ddi_swap, .ddi_clk, .ddi_out,
    .ddq_swap, .ddq_clk, .ddq_out,
    .qd_swap, .qd_clk, .qd_out,
    .seg_c, .seg_cb, .seg_p, .seg_pb, .seg_l, .seg_lb,
    .tail, .mon_thr, .mon_swap, .mon_ph, .mon,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .ready, .locked, .flag, .taps_loaded
  );

  // DIVIDERS
  // div2 toggles on every rising p0 and div4 on every rising div2, so clk_ser
  // keeps a fixed phase to p0. Only the slice's reset pin, taken on p0, holds them.
  logic [1:0] divider_reset = '0;
  logic       div2 = 1'b0;
  real        clk_offset;

  always @(posedge tick) begin
    clk_offset = rise_0 - clock.period * $floor(rise_0 / clock.period);
    #(clk_offset);
    divider_reset = {divider_reset[0], rstn === 1'b1};
    if (!divider_reset[1]) begin
      div2 = 1'b0;
      clk = 1'b0;
    end else begin
      div2 = !div2;
      if (div2) clk = !clk;
    end
  end

  // CLOCK WATCH
  // Independent of clk_ser, every period after the dividers start checks that
  // an edge of clk_ser came within the last three periods (edges are two apart).
  realtime last_edge = 0;
  int      clk_stalls = 0;
  bit      dividers_running = 0;

  always @(clk) last_edge = $realtime;

  always @(posedge tick) begin
    if (divider_reset[1] && !dividers_running) begin
      dividers_running = 1;
      last_edge = $realtime;
    end
    if (dividers_running && $realtime - last_edge > 3.0 * clock.period) clk_stalls++;
  end

  // SEQUENCER STEPS
  bit   seen_duty = 0, seen_quad = 0, seen_taps = 0, seen_ready = 0;
  int   edges_duty = 0, edges_quad = 0, edges_taps = 0;

  always @(posedge clk) begin
    if (ddi_clk === 1'b1 || ddq_clk === 1'b1) seen_duty = 1;
    if (qd_clk === 1'b1) seen_quad = 1;
    if (taps_loaded === 1'b1) seen_taps = 1;
    if (ready === 1'b1) seen_ready = 1;
    if (seen_duty && !seen_quad) edges_duty++;
    if (seen_quad && !seen_taps) edges_quad++;
    if (seen_taps && !seen_ready) edges_taps++;
  end

  // BRING-UP COUNT
  // Word clocks from the first word enable after the logic's own reset release
  int cycles = 0;
  int word_clocks = 0;
  int ready_word_clocks = -1;

  always @(posedge clk) begin
    cycles++;
    if (word_en === 1'b1 && ready_word_clocks < 0) word_clocks++;
    if (ready === 1'b1 && ready_word_clocks < 0) ready_word_clocks = word_clocks;
  end

  // TRAINING TRACE
  // With +trace=FILE, one line a word clock: word clock, codes, swaps, ready
  int    trace_file = 0;
  string trace_path;

  initial if ($value$plusargs("trace=%s", trace_path)) begin
    trace_file = $fopen(trace_path, "w");
    if (trace_file == 0) $fatal(1, "llavo_model: cannot write %s", trace_path);
    $fdisplay(trace_file, "# word_clock dcc_i dcc_q qtrim_q swap_i swap_q swap_quad ready");
  end

  always @(posedge clk) begin
    if (trace_file != 0 && word_en === 1'b1 && ready_word_clocks < 0)
      $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d", word_clocks, dcc_i, dcc_q, qtrim_q,
                ddi_swap, ddq_swap, qd_swap, ready === 1'b1);
  end

  // UI WIDTHS
  // Mean of the last sixteen periods, taken only after the codes held still
  localparam int WIDTH_PERIODS = 16;
  real ui_sum [0:3];
  int  ui_count = 0;
  logic [17:0] last_codes = 'x;

  always @(posedge tick) begin
    if ({dcc_i, dcc_q, qtrim_q} !== last_codes) begin
      last_codes = {dcc_i, dcc_q, qtrim_q};
      ui_count = 0;
      for (int k = 0; k < 4; k++) ui_sum[k] = 0.0;
    end else if (ui_count < WIDTH_PERIODS) begin
      ui_sum[0] += ui_0;
      ui_sum[1] += ui_1;
      ui_sum[2] += ui_2;
      ui_sum[3] += ui_3;
      ui_count++;
    end
  end

  // CHECKS
  // Known outputs once the reset is asserted
  always @(posedge clk) begin
    if ($isunknown(dcc_i) || $isunknown(dcc_q) || $isunknown(qtrim_q))
      $error("llavo_model: unknown code from the logic at cycle %0d", cycles);
    if ($isunknown(ready) || $isunknown(locked) || $isunknown(flag) || $isunknown(taps_loaded))
      $error("llavo_model: unknown status from the logic at cycle %0d", cycles);
    if ($isunknown(ddi_clk) || $isunknown(ddq_clk) || $isunknown(qd_clk))
      $error("llavo_model: unknown detector clock at cycle %0d", cycles);
  end

  // RESULTS
  function automatic string segments();
    string text;
    text = "";
    for (int k = 0; k < 24; k++)
      if (seg_c[k] + seg_p[k] + seg_l[k] != 1) text = {text, "?"};
      else text = {text, seg_c[k] ? "c" : seg_p[k] ? "p" : "l"};
    return text;
  endfunction

  task automatic report();
    real width [0:3];
    real widest, narrowest;
    int  complement_errors;

    for (int k = 0; k < 4; k++) width[k] = ui_count > 0 ? ui_sum[k] / ui_count : 0.0 / 0.0;
    widest = width[0];
    narrowest = width[0];
    for (int k = 1; k < 4; k++) begin
      if (width[k] > widest) widest = width[k];
      if (width[k] < narrowest) narrowest = width[k];
    end
    complement_errors = $countones(seg_c ^ ~seg_cb) + $countones(seg_p ^ ~seg_pb)
                      + $countones(seg_l ^ ~seg_lb);

    $display("corner = %s", corner);
    $display("duty_i_ps = %0.3f", duty_i);
    $display("duty_q_ps = %0.3f", duty_q);
    $display("quad_ps = %0.3f", quad);
    $display("offset_i_mv = %0.3f", offset_i);
    $display("offset_q_mv = %0.3f", offset_q);
    $display("offset_quad_mv = %0.3f", offset_quad);
    $display("cycles = %0d", cycles);
    $display("periods = %0d", clock.periods);
    if (ready_word_clocks >= 0) $display("bringup_word_clocks = %0d", ready_word_clocks);
    else $display("bringup_word_clocks = nan");
    $display("ready = %0d", ready === 1'b1);
    $display("taps_loaded = %0d", taps_loaded === 1'b1);
    $display("locked_i = %0d", locked[0] === 1'b1);
    $display("locked_q = %0d", locked[1] === 1'b1);
    $display("locked_quad = %0d", locked[2] === 1'b1);
    $display("flag_i = %0d", flag[0] === 1'b1);
    $display("flag_q = %0d", flag[1] === 1'b1);
    $display("flag_quad = %0d", flag[2] === 1'b1);
    $display("dcc_i = %0d", dcc_i);
    $display("dcc_q = %0d", dcc_q);
    $display("qtrim_q = %0d", qtrim_q);
    $display("tail = %0d", tail);
    $display("ffe_cursor = %0d", $countones(seg_c));
    $display("ffe_post = %0d", $countones(seg_p));
    $display("ffe_lift = %0d", $countones(seg_l));
    $display("seg = %s", segments());
    $display("seg_complement_errors = %0d", complement_errors);
    $display("ui_w0_ps = %0.3f", width[0]);
    $display("ui_w1_ps = %0.3f", width[1]);
    $display("ui_w2_ps = %0.3f", width[2]);
    $display("ui_w3_ps = %0.3f", width[3]);
    $display("ui_spread_ps = %0.3f", widest - narrowest);
    $display("ckdiv4_stalls = %0d", clk_stalls);
    $display("sequencer_steps = %0d", int'(seen_duty) + int'(seen_quad) + int'(seen_taps)
             + int'(seen_ready));
    $display("ckdiv4_edges_duty = %0d", edges_duty);
    $display("ckdiv4_edges_quad = %0d", edges_quad);
    $display("ckdiv4_edges_taps = %0d", edges_taps);
  endtask

  // REGISTER BUS
  // Driven on the falling clk edge, half a cycle from the logic's capture
  localparam logic [3:0] CONTROL = 4'h0, FFE = 4'h1, SCAN = 4'h3;
  localparam logic [3:0] SCAN_STATUS = 4'h7, EDGES = 4'h8, UPPER_CODES = 4'h9, LOWER_CODES = 4'hA;
  localparam logic [3:0] CHECK_STATUS = 4'hB;

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    #1 data = reg_rdata;
    if ($isunknown(data)) $error("llavo_model: unknown read-back at address %0d", address);
  endtask

  // SCAN
  // tscan expects the PRBS7 generator on d, which the reset selects
  int  scan_phase = -1;
  int  scan_cycles = 40000;
  logic [15:0] scan_status, scan_edges, scan_upper_codes, scan_lower_codes;
  int  scan_start_cycle, scan_end_cycle;
  string monitor_path = "";
  string pad_trace_path;

  task automatic run_scan();
    // The characterised pad holds only for the FFE setting and tail code it was run at
    if (monitor.characterised && ($countones(seg_c) != monitor.char_cursor
                                  || $countones(seg_p) != monitor.char_post || tail != monitor.char_tail))
      $error("llavo_model: pad characterised at FFE %0d/%0d tail %0d, logic drives %0d/%0d tail %0d",
             monitor.char_cursor, monitor.char_post, monitor.char_tail,
             $countones(seg_c), $countones(seg_p), tail);
    write_register(SCAN, 16'(scan_phase));
    monitor.sampling = 1;
    write_register(CONTROL, 16'b1100);
    scan_start_cycle = cycles;
    // The trace starts once tscan has taken the phase, so it holds that slot alone
    if ($value$plusargs("pad_trace=%s", pad_trace_path)) begin
      repeat (2) @(posedge clk);
      monitor.trace_open(pad_trace_path);
    end
    scan_status = '0;
    while (scan_status[1] !== 1'b1 && cycles - scan_start_cycle < scan_cycles)
      read_register(SCAN_STATUS, scan_status);
    scan_end_cycle = cycles;
    monitor.trace_close();
    read_register(EDGES, scan_edges);
    read_register(UPPER_CODES, scan_upper_codes);
    read_register(LOWER_CODES, scan_lower_codes);
  endtask

  // DEAD LINK
  // The checker watches d. PRBS7 first, to show that it can pass, then a
  // constant core word of zeros and one of ones. Two pattern changes clear the
  // checker before each constant stream, so each one meets a fresh checker.
  int check_cycles = 256;
  logic [15:0] check_prbs, check_zeros, check_ones;

  task automatic constant_stream(input logic [31:0] word, output logic [15:0] status);
    core_word = word;
    write_register(CONTROL, 16'b0010);
    write_register(CONTROL, 16'b0000);
    repeat (check_cycles) @(posedge clk);
    read_register(CHECK_STATUS, status);
  endtask

  task automatic run_dead_link();
    repeat (check_cycles) @(posedge clk);
    read_register(CHECK_STATUS, check_prbs);
    constant_stream('0, check_zeros);
    constant_stream('1, check_ones);
    write_register(CONTROL, 16'b0100);
  endtask

  task automatic report_extras();
    logic [15:0] setting;
    read_register(FFE, setting);
    $display("ffe_setting = %0d", setting);
    if (scan_phase >= 0) begin
      if (monitor.characterised)
        $display("mon_sample_after_phase_ps = %0.3f", monitor.sample_after_ps);
      else $display("pad_mv = %0.3f", monitor.amplitude);
      $display("mon_offset_mv = %0.3f", monitor.offset);
      $display("mon_latency_ui = %0d", monitor.latency);
      $display("scan_phase = %0d", scan_phase);
      $display("scan_cycles = %0d", scan_end_cycle - scan_start_cycle);
      $display("scan_done = %0d", scan_status[1] === 1'b1);
      $display("scan_aligned = %0d", scan_status[2] === 1'b1);
      $display("scan_upper_valid = %0d", scan_status[3] === 1'b1);
      $display("scan_lower_valid = %0d", scan_status[4] === 1'b1);
      if (scan_status[3] === 1'b1)
        $display("scan_upper_mv = %0.2f", 2.5 * $signed(scan_edges[7:0]));
      else $display("scan_upper_mv = nan");
      if (scan_status[4] === 1'b1)
        $display("scan_lower_mv = %0.2f", 2.5 * $signed(scan_edges[15:8]));
      else $display("scan_lower_mv = nan");
      $display("scan_upper_straight = %0d", scan_upper_codes[6:0]);
      $display("scan_upper_swapped = %0d", scan_upper_codes[14:8]);
      $display("scan_lower_straight = %0d", scan_lower_codes[6:0]);
      $display("scan_lower_swapped = %0d", scan_lower_codes[14:8]);
    end
    if (dead_link) begin
      $display("check_prbs_pass = %0d", check_prbs[1] === 1'b1);
      $display("check_zeros_lock = %0d", check_zeros[0] === 1'b1);
      $display("check_zeros_pass = %0d", check_zeros[1] === 1'b1);
      $display("check_ones_lock = %0d", check_ones[0] === 1'b1);
      $display("check_ones_pass = %0d", check_ones[1] === 1'b1);
    end
  endtask

  // RUN
  initial begin
    rstn = 1'b0;
    read_params();

    offset_i = option("dutydet.i.offset_mv", "offset_i_mv", get("dutydet.i.offset_mv"));
    offset_q = option("dutydet.q.offset_mv", "offset_q_mv", get("dutydet.q.offset_mv"));
    offset_quad = option("quaddet.offset_mv", "offset_quad_mv", get("quaddet.offset_mv"));
    void'($value$plusargs("duty_i_ps=%f", duty_i));
    void'($value$plusargs("duty_q_ps=%f", duty_q));
    void'($value$plusargs("quad_ps=%f", quad));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("mon_latency_ui=%d", latency));
    void'($value$plusargs("ffe_setting=%d", ffe_setting));
    void'($value$plusargs("scan_phase=%d", scan_phase));
    void'($value$plusargs("scan_cycles=%d", scan_cycles));
    dead_link = $test$plusargs("dead_link");
    if (scan_phase > 3) $fatal(1, "llavo_model: scan phase %0d outside 0..3", scan_phase);
    if (ffe_setting > 15) $fatal(1, "llavo_model: FFE setting %0d outside 0..15", ffe_setting);
    void'(get("vdd_v"));

    #1;
    clock.start(get("period_ps"), duty_i, duty_q, quad);
    duty_i_detector.start(get("period_ps"), get("dutydet.i.gain_mv_per_ps"), offset_i,
                          get("rc.tau1_ns"), get("rc.tau2_ns"));
    duty_q_detector.start(get("period_ps"), get("dutydet.q.gain_mv_per_ps"), offset_q,
                          get("rc.tau1_ns"), get("rc.tau2_ns"));
    quad_detector.start(get("period_ps"), get("quaddet.gain_mv_per_ps"), offset_quad,
                        get("rc.tau1_ns"), get("rc.tau2_ns"));
    // With +monitor_params=FILE the pad and DAC are the characterised ones, else the ISI-free pad
    if ($value$plusargs("monitor_params=%s", monitor_path))
      monitor.start_characterised(monitor_path, latency);
    else
      monitor.start(option("monitor.pad_mv", "pad_mv", 200.0),
                    option("monitor.offset_mv", "mon_offset_mv", 0.0),
                    option("monitor.step_mv", "mon_step_mv", 5.0), latency);

    repeat (16) @(posedge tick);
    rstn = 1'b1;

    // The FFE setting goes in after the logic's reset release, before the tap load
    if (ffe_setting >= 0) begin
      wait (word_en === 1'b1);
      write_register(FFE, 16'(ffe_setting));
    end

    fork
      wait (ready === 1'b1);
      wait ((|flag) === 1'b1 && taps_loaded === 1'b1);
      wait (cycles >= max_cycles);
      wait (clock.periods >= 4 * max_cycles + 64);
    join_any
    disable fork;

    if (ready === 1'b1) begin
      repeat (WIDTH_PERIODS + 2) @(posedge tick);
      if (scan_phase >= 0) run_scan();
      if (dead_link) run_dead_link();
    end else if (cycles < max_cycles && clock.periods < 4 * max_cycles + 64) begin
      repeat (flag_cycles) @(posedge clk);
    end
    report();
    report_extras();
    $finish;
  end

endmodule
