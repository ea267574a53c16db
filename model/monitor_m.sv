// Pad monitor model: swap, threshold DAC and sampler on the pad, four decisions a clk cycle.
`timescale 1ps / 1fs

module monitor_m (
  input  logic        tick,             // period strobe from clock_m
  input  logic        clk,              // clk_ser
  input  logic [15:0] d,                // bits to the slice, d[0] first
  input  logic [6:0]  thr,
  input  logic        swap,
  input  logic [1:0]  ph,
  input  real         rise_0, rise_90, rise_180, rise_270,   // slot openings, ps from the period start
  output logic [3:0]  mon               // mon[0] is the earliest decision
);

  localparam int HISTORY = 4096;        // bits kept, a power of two
  localparam int OPENINGS = 64;         // slot openings kept, a power of two
  localparam int LOOKBACK = 6;          // openings summed ahead of the sampled one
  localparam int LAG = 2;               // periods from an opening to its decision
  localparam int MAX_SHAPE = 1024;
  localparam int CODES = 128;

  real  amplitude;                      // ISI-free pad level, mV differential, +A for a 1
  real  offset;                         // sampler offset, input-referred, mV
  real  step;                           // nominal DAC step, mV
  int   latency;                        // UI from d to the pad
  bit   running = 0;
  bit   characterised = 0;              // pad from the path's step responses
  bit   sampling = 0;                   // characterised pad evaluated, set for the scan
  logic sent [0:HISTORY-1];
  int   periods = 0;
  logic [3:0] window = '0;
  real  pad, sampled, threshold;
  bit   pad_bit;
  real  sample_time;

  // CHARACTERISED PAD AND MONITOR
  localparam int CURSOR = 0, POST = 1;
  localparam int RISE = 0, FALL = 1;
  real  shape [0:1][0:1][0:MAX_SHAPE-1];
  int   length [0:1][0:1];
  real  shape_step_ps;
  real  advance_ps;                     // an edge one slot after its stream's last comes this much earlier
  real  level_mean, level_cursor, level_post, level_cross;   // pad mV, bilinear in (2c-1) and (2p-1)
  int   char_cursor, char_post, char_tail;
  real  levels [0:CODES-1];             // pad-referred thresholds, mV
  real  sample_after_ps;                // sampling instant after the phase's rising edge
  real  static_levels [0:1][0:1];       // [cursor][post]
  real  open_time [0:OPENINGS-1];
  bit   open_bit [0:OPENINGS-1];

  // TRACE
  int   trace_file = 0;

  // ISI-FREE START
  task automatic start(input real amplitude_mv, input real offset_mv, input real step_mv,
                       input int latency_ui);
    if (amplitude_mv != amplitude_mv || amplitude_mv < 0.0)
      $fatal(1, "monitor_m: pad amplitude %f mV", amplitude_mv);
    if (offset_mv != offset_mv) $fatal(1, "monitor_m: offset is NaN");
    if (step_mv != step_mv || step_mv <= 0.0) $fatal(1, "monitor_m: DAC step %f mV", step_mv);
    if (latency_ui < 0 || latency_ui >= HISTORY / 2)
      $fatal(1, "monitor_m: latency %0d UI outside 0..%0d", latency_ui, HISTORY / 2 - 1);
    amplitude = amplitude_mv;
    offset = offset_mv;
    step = step_mv;
    latency = latency_ui;
    for (int n = 0; n < HISTORY; n++) sent[n] = 1'b0;
    running = 1;
  endtask

  // PARAMETER FILE
  localparam int KEYS = 16;

  // Keys go through an if chain, since a case on a string fails in Icarus 13 after its first match.
  function automatic int key_index(input string key);
    if (key == "step_ps") return 0;
    if (key == "ffe.cursor") return 1;
    if (key == "ffe.post") return 2;
    if (key == "tail") return 3;
    if (key == "advance_ps") return 4;
    if (key == "level.mean") return 5;
    if (key == "level.cursor") return 6;
    if (key == "level.post") return 7;
    if (key == "level.cross") return 8;
    if (key == "shape.cursor.rise") return 9;
    if (key == "shape.cursor.fall") return 10;
    if (key == "shape.post.rise") return 11;
    if (key == "shape.post.fall") return 12;
    if (key == "levels_mv") return 13;
    if (key == "offset_mv") return 14;
    if (key == "sample_after_phase_ps") return 15;
    return -1;
  endfunction

  function automatic string key_name(input int index);
    case (index)
      0: return "step_ps";
      1: return "ffe.cursor";
      2: return "ffe.post";
      3: return "tail";
      4: return "advance_ps";
      5: return "level.mean";
      6: return "level.cursor";
      7: return "level.post";
      8: return "level.cross";
      9: return "shape.cursor.rise";
      10: return "shape.cursor.fall";
      11: return "shape.post.rise";
      12: return "shape.post.fall";
      13: return "levels_mv";
      14: return "offset_mv";
      15: return "sample_after_phase_ps";
      default: return "?";
    endcase
  endfunction

  task automatic load(input string path);
    int fd, count, n, stream, direction, found;
    string key;
    reg [8*64-1:0] word;
    reg [8*4096-1:0] rest;
    real value;
    bit seen [0:KEYS-1];
    foreach (seen[k]) seen[k] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "monitor_m: cannot open %s", path);
    while (!$feof(fd)) begin
      // $fscanf leaves a string variable empty in Icarus 13, so each word goes through a vector.
      n = $fscanf(fd, "%s", word);
      if (n != 1) break;
      key = $sformatf("%0s", word);
      if (key.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      stream = -1;
      direction = -1;
      found = key_index(key);
      case (found)
        0: n = $fscanf(fd, "%f", shape_step_ps);
        1: n = $fscanf(fd, "%d", char_cursor);
        2: n = $fscanf(fd, "%d", char_post);
        3: n = $fscanf(fd, "%d", char_tail);
        4: n = $fscanf(fd, "%f", advance_ps);
        5: n = $fscanf(fd, "%f", level_mean);
        6: n = $fscanf(fd, "%f", level_cursor);
        7: n = $fscanf(fd, "%f", level_post);
        8: n = $fscanf(fd, "%f", level_cross);
        9: begin stream = CURSOR; direction = RISE; end
        10: begin stream = CURSOR; direction = FALL; end
        11: begin stream = POST; direction = RISE; end
        12: begin stream = POST; direction = FALL; end
        13: begin
          n = $fscanf(fd, "%d", count);
          if (n != 1 || count != CODES) $fatal(1, "monitor_m: levels_mv needs %0d values", CODES);
          for (int code = 0; code < CODES; code++) begin
            n = $fscanf(fd, "%f", levels[code]);
            if (n != 1 || levels[code] != levels[code]) $fatal(1, "monitor_m: levels_mv is cut short");
          end
        end
        14: n = $fscanf(fd, "%f", offset);
        15: n = $fscanf(fd, "%f", sample_after_ps);
        default: $fatal(1, "monitor_m: unknown key %s in %s", key, path);
      endcase
      if (stream >= 0) begin
        n = $fscanf(fd, "%d", count);
        if (n != 1 || count < 2 || count > MAX_SHAPE) $fatal(1, "monitor_m: bad length for %s", key);
        length[stream][direction] = count;
        for (int k = 0; k < count; k++) begin
          n = $fscanf(fd, "%f", value);
          if (n != 1) $fatal(1, "monitor_m: %s is cut short", key);
          shape[stream][direction][k] = value;
        end
      end
      if (n != 1) $fatal(1, "monitor_m: no value for %s", key);
      if (seen[found]) $fatal(1, "monitor_m: %s given twice", key);
      seen[found] = 1;
    end
    $fclose(fd);
    for (int k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "monitor_m: %s missing from %s", key_name(k), path);
    if (!(shape_step_ps > 0.0)) $fatal(1, "monitor_m: step_ps %f", shape_step_ps);
    if (!(advance_ps >= 0.0 && advance_ps < 20.0)) $fatal(1, "monitor_m: advance_ps %f", advance_ps);
    if (!(sample_after_ps > 0.0)) $fatal(1, "monitor_m: sample_after_phase_ps %f", sample_after_ps);
    if (offset != offset) $fatal(1, "monitor_m: offset is NaN");
    for (int code = 1; code < CODES; code++)
      if (!(levels[code] > levels[code - 1])) $fatal(1, "monitor_m: levels_mv fall at code %0d", code);
  endtask

  // The pad takes the characterised path from here on, its sampler the characterised DAC.
  task automatic start_characterised(input string path, input int latency_ui);
    load(path);
    if (latency_ui < 0 || latency_ui >= HISTORY / 2)
      $fatal(1, "monitor_m: latency %0d UI outside 0..%0d", latency_ui, HISTORY / 2 - 1);
    latency = latency_ui;
    for (int n = 0; n < HISTORY; n++) sent[n] = 1'b0;
    for (int n = 0; n < OPENINGS; n++) begin
      open_time[n] = 0.0;
      open_bit[n] = 1'b0;
    end
    for (int c = 0; c < 2; c++)
      for (int p = 0; p < 2; p++) static_levels[c][p] = static_level(c, p);
    amplitude = 0.0 / 0.0;
    step = 0.0 / 0.0;
    characterised = 1;
    running = 1;
  endtask

  task automatic trace_open(input string path);
    trace_file = $fopen(path, "w");
    if (trace_file == 0) $fatal(1, "monitor_m: cannot write %s", path);
    $fdisplay(trace_file, "# opening ph bit pad_mv sample_ps");
  endtask

  task automatic trace_close();
    if (trace_file != 0) $fclose(trace_file);
    trace_file = 0;
  endtask

  // DAC
  // Code 64 is zero, so the nominal range is -320 mV to +315 mV with 5 mV steps.
  function automatic real level(input logic [6:0] code);
    if (characterised) return levels[code];
    return (real'(code) - 64.0) * step;
  endfunction

  // PAD LEVEL
  function automatic real static_level(input bit cursor, input bit post);
    real c, p;
    c = cursor ? 1.0 : -1.0;
    p = post ? 1.0 : -1.0;
    return level_mean + level_cursor * c + level_post * p + level_cross * c * p;
  endfunction

  function automatic real shape_at(input int stream, input int direction, input real offset_ps);
    real position;
    int index;
    if (offset_ps <= 0.0) return 0.0;
    position = offset_ps / shape_step_ps;
    index = $rtoi(position);
    if (index >= length[stream][direction] - 1) return 1.0;
    return shape[stream][direction][index]
           + (position - index) * (shape[stream][direction][index + 1] - shape[stream][direction][index]);
  endfunction

  function automatic bit bit_of(input int opening);
    if (opening < 0) return 1'b0;
    return open_bit[opening % OPENINGS];
  endfunction

  // Superposition of the steps of every opening from first to last. The cursor stream carries
  // the opening's bit and the post stream the bit before it. The cursor step is taken first,
  // so the two sizes add up to the change between static levels, and an edge one slot after
  // its stream's last starts advance_ps early, as in txpath_m.
  function automatic real pad_at(input real time_ps, input int first, input int last);
    real value, start;
    bit c0, c1, c2, c3;
    if (first < 0) first = 0;
    c1 = bit_of(first - 1);
    c2 = bit_of(first - 2);
    c3 = bit_of(first - 3);
    value = static_levels[c1][c2];
    for (int n = first; n <= last; n++) begin
      start = open_time[n % OPENINGS];
      if (start - advance_ps >= time_ps) break;
      c0 = bit_of(n);
      if (c0 != c1)
        value += (static_levels[c0][c2] - static_levels[c1][c2])
                 * shape_at(CURSOR, c0 ? RISE : FALL, time_ps - start + (c1 != c2 ? advance_ps : 0.0));
      if (c1 != c2)
        value += (static_levels[c0][c1] - static_levels[c0][c2])
                 * shape_at(POST, c1 ? RISE : FALL, time_ps - start + (c2 != c3 ? advance_ps : 0.0));
      c3 = c2;
      c2 = c1;
      c1 = c0;
    end
    return value;
  endfunction

  function automatic real settle_ps();
    int longest;
    longest = 0;
    for (int stream = 0; stream < 2; stream++)
      for (int direction = 0; direction < 2; direction++)
        if (length[stream][direction] > longest) longest = length[stream][direction];
    return (longest - 1) * shape_step_ps + advance_ps;
  endfunction

  // BITS SENT
  // The serialiser takes d on the falling clk edge. Bit n of the word captured in
  // period m is numbered 4 m + n, which leaves the pad latency UI later.
  always @(negedge clk) if (running) begin
    if ($isunknown(d)) $error("monitor_m: unknown d at period %0d", periods);
    for (int n = 0; n < 16; n++) sent[(4 * periods + n) % HISTORY] = d[n];
  end

  // DECISION
  // One decision a period, in slot ph. On the ISI-free pad any instant inside the slot
  // gives the same level.
  always @(posedge tick) if (running && !characterised) begin
    if ($isunknown(thr) || $isunknown(swap) || $isunknown(ph))
      $error("monitor_m: unknown setting at period %0d", periods);
    if (4 * periods + ph >= latency) begin
      pad = sent[(4 * periods + ph - latency) % HISTORY] ? amplitude : -amplitude;
      if ($isunknown(sent[(4 * periods + ph - latency) % HISTORY]))
        $error("monitor_m: unknown bit on the pad at period %0d", periods);
    end else
      pad = -amplitude;
    sampled = swap ? -pad : pad;
    threshold = level(thr);
    window = {(sampled + offset) > threshold, window[3:1]};
    periods++;
  end

  // CHARACTERISED DECISION
  // The four openings of this period are recorded, and the decision of the period LAG
  // back is taken at its sampling instant. That instant lies past the period's own
  // openings, so the decision has to wait until the openings around it are known.
  // The pad is summed only while sampling is set, to keep the bring-up cheap.
  always @(posedge tick) if (running && characterised) begin
    int opening, first, last;
    if ($isunknown(thr) || $isunknown(swap) || $isunknown(ph))
      $error("monitor_m: unknown setting at period %0d", periods);
    for (int k = 0; k < 4; k++) begin
      opening = 4 * periods + k;
      open_time[opening % OPENINGS] = $realtime + (k == 0 ? rise_0 : k == 1 ? rise_90 : k == 2 ? rise_180 : rise_270);
      open_bit[opening % OPENINGS] = opening >= latency ? sent[(opening - latency) % HISTORY] : 1'b0;
      if ($isunknown(open_bit[opening % OPENINGS]))
        $error("monitor_m: unknown bit on the pad at period %0d", periods);
    end
    last = 4 * periods + 3;

    if (sampling && periods >= LAG) begin
      opening = 4 * (periods - LAG) + ph;
      first = opening - LOOKBACK;
      sample_time = open_time[opening % OPENINGS] + sample_after_ps;
      if (sample_time >= open_time[last % OPENINGS])
        $fatal(1, "monitor_m: sampling instant %0.1f ps past the openings known", sample_time);
      if (first >= 0 && sample_time - open_time[first % OPENINGS] < settle_ps())
        $fatal(1, "monitor_m: %0d openings do not cover the step responses", LOOKBACK);
      pad = pad_at(sample_time, first, last);
      pad_bit = bit_of(opening);
      if (trace_file != 0)
        $fdisplay(trace_file, "%0d %0d %0d %0.4f %0.3f", opening, ph, pad_bit, pad, sample_time);
    end else
      pad = static_level(0, 0);
    sampled = swap ? -pad : pad;
    threshold = level(thr);
    window = {(sampled + offset) > threshold, window[3:1]};
    periods++;
  end

  // OUTPUT REGISTER
  // Loaded once a clk cycle, half a cycle from the logic's capture edge.
  always @(negedge clk) mon <= window;

  initial mon = '0;

endmodule
