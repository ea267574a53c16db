// Driver model: differential current into the pads from the cursor and post-cursor streams.
`timescale 1ps / 1fs

module txpath_m #(
  parameter int MAX_SHAPE = 1024,
  parameter int MAX_ACTIVE = 64
) (
  input  logic grid,                    // sample strobe, rising once a grid step
  input  logic slot,                    // toggles as each slot opens
  input  logic data,                    // bit of the slot that opens
  output real  current                  // A, positive raises txp against txn
);

  localparam int CURSOR = 0, POST = 1;
  localparam int RISE = 0, FALL = 1;

  // The current lags each slot opening by LOOKAHEAD_PS, so that an edge moved early by
  // advance_ps still lies ahead of the sample already taken when its slot opens.
  localparam real LOOKAHEAD_PS = 20.0;

  // Characterised steps, normalised to a final value of 1, indexed [stream][direction]
  real shape [0:1][0:1][0:MAX_SHAPE-1];
  int  length [0:1][0:1];
  real step_ps;
  real advance_ps;                      // an edge one slot after its stream's last comes this much earlier

  // Static levels of the characterised setting, as a bilinear fit in (2c-1) and (2p-1)
  real level_mean, level_cursor, level_post, level_cross;
  int  char_cursor, char_post;
  int  ffe_cursor, ffe_post;
  real gain_cursor, gain_post, gain_cross;

  // Steps still moving
  real active_time [0:MAX_ACTIVE-1];
  real active_size [0:MAX_ACTIVE-1];
  int  active_kind [0:MAX_ACTIVE-1];    // stream * 2 + direction
  int  active_count = 0;
  real settled;
  bit  cursor_bit = 0, post_bit = 0;
  int  slot_number = 0;
  int  last_edge [0:1] = '{-2, -2};     // slot number of each stream's last edge
  bit  loaded = 0;

  // PARAMETER FILE
  localparam int KEYS = 12;

  // Keys are matched by an if chain, since a case on a string fails in Icarus 13 after its
  // first match.
  function automatic int key_index(input string key);
    if (key == "step_ps") return 0;
    if (key == "ffe.cursor") return 1;
    if (key == "ffe.post") return 2;
    if (key == "level.mean") return 3;
    if (key == "level.cursor") return 4;
    if (key == "level.post") return 5;
    if (key == "level.cross") return 6;
    if (key == "shape.cursor.rise") return 7;
    if (key == "shape.cursor.fall") return 8;
    if (key == "shape.post.rise") return 9;
    if (key == "shape.post.fall") return 10;
    if (key == "advance_ps") return 11;
    return -1;
  endfunction

  function automatic string key_name(input int index);
    case (index)
      0: return "step_ps";
      1: return "ffe.cursor";
      2: return "ffe.post";
      3: return "level.mean";
      4: return "level.cursor";
      5: return "level.post";
      6: return "level.cross";
      7: return "shape.cursor.rise";
      8: return "shape.cursor.fall";
      9: return "shape.post.rise";
      10: return "shape.post.fall";
      11: return "advance_ps";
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
    if (fd == 0) $fatal(1, "txpath_m: cannot open %s", path);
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
        0: n = $fscanf(fd, "%f", step_ps);
        1: n = $fscanf(fd, "%d", char_cursor);
        2: n = $fscanf(fd, "%d", char_post);
        3: n = $fscanf(fd, "%f", level_mean);
        4: n = $fscanf(fd, "%f", level_cursor);
        5: n = $fscanf(fd, "%f", level_post);
        6: n = $fscanf(fd, "%f", level_cross);
        7: begin stream = CURSOR; direction = RISE; end
        8: begin stream = CURSOR; direction = FALL; end
        9: begin stream = POST;   direction = RISE; end
        10: begin stream = POST;  direction = FALL; end
        11: n = $fscanf(fd, "%f", advance_ps);
        default: $fatal(1, "txpath_m: unknown key %s in %s", key, path);
      endcase
      if (stream >= 0) begin
        n = $fscanf(fd, "%d", count);
        if (n != 1 || count < 2 || count > MAX_SHAPE) $fatal(1, "txpath_m: bad length for %s", key);
        length[stream][direction] = count;
        for (int k = 0; k < count; k++) begin
          n = $fscanf(fd, "%f", value);
          if (n != 1) $fatal(1, "txpath_m: %s is cut short", key);
          shape[stream][direction][k] = value;
        end
      end
      if (n != 1) $fatal(1, "txpath_m: no value for %s", key);
      if (seen[found]) $fatal(1, "txpath_m: %s given twice", key);
      seen[found] = 1;
    end
    $fclose(fd);
    for (int k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "txpath_m: %s missing from %s", key_name(k), path);
    if (!(step_ps > 0.0)) $fatal(1, "txpath_m: step_ps %f", step_ps);
    if (!(advance_ps >= 0.0 && advance_ps < LOOKAHEAD_PS)) $fatal(1, "txpath_m: advance_ps %f", advance_ps);
    if (char_cursor <= 0 || char_post <= 0) $fatal(1, "txpath_m: characterised setting needs both streams");
  endtask

  // The fit scales with the segments on each stream. The cross term comes from the tails'
  // dependence on the pad levels, which both streams move, so it follows both counts.
  function automatic real level(input bit cursor, input bit post);
    real c, p;
    c = cursor ? 1.0 : -1.0;
    p = post ? 1.0 : -1.0;
    return level_mean + gain_cursor * level_cursor * c + gain_post * level_post * p
           + gain_cross * level_cross * c * p;
  endfunction

  function automatic real shape_at(input int kind, input real offset);
    real position;
    int index, stream, direction;
    stream = kind / 2;
    direction = kind % 2;
    if (offset <= 0.0) return 0.0;
    position = offset / step_ps;
    index = $rtoi(position);
    if (index >= length[stream][direction] - 1) return 1.0;
    return shape[stream][direction][index]
           + (position - index) * (shape[stream][direction][index + 1] - shape[stream][direction][index]);
  endfunction

  task automatic start_step(input int stream, input bit new_bit, input bit old_bit, input real size);
    if (new_bit == old_bit) return;
    if (active_count == MAX_ACTIVE) $fatal(1, "txpath_m: more than %0d steps in flight", MAX_ACTIVE);
    active_time[active_count] = $realtime + LOOKAHEAD_PS
                                - (slot_number - last_edge[stream] == 1 ? advance_ps : 0.0);
    last_edge[stream] = slot_number;
    active_size[active_count] = size;
    active_kind[active_count] = stream * 2 + (new_bit ? RISE : FALL);
    active_count++;
  endtask

  // SETUP
  initial begin
    string path;
    if (!$value$plusargs("driver_params=%s", path)) $fatal(1, "txpath_m: no +driver_params=");
    load(path);
    if (!$value$plusargs("ffe_cursor=%d", ffe_cursor)) ffe_cursor = char_cursor;
    if (!$value$plusargs("ffe_post=%d", ffe_post)) ffe_post = char_post;
    if (ffe_cursor < 0 || ffe_post < 0 || ffe_cursor + ffe_post > 24)
      $fatal(1, "txpath_m: FFE setting %0d/%0d", ffe_cursor, ffe_post);
    gain_cursor = real'(ffe_cursor) / char_cursor;
    gain_post = real'(ffe_post) / char_post;
    gain_cross = gain_cursor * gain_post;
    settled = level(0, 0);
    current = settled;
    loaded = 1;
  end

  // SLOT OPENING
  // Both streams move on the same edge. The cursor step is taken first, so the two sizes add
  // up to the change between the static levels. The step shapes follow a long run, and an
  // edge one slot after its stream's last one starts advance_ps early, since the mux output
  // has not reached its full swing.
  always @(slot) begin
    bit next_cursor, next_post;
    wait (loaded);
    slot_number++;
    next_cursor = data;
    next_post = cursor_bit;
    start_step(CURSOR, next_cursor, cursor_bit, level(next_cursor, post_bit) - level(cursor_bit, post_bit));
    start_step(POST, next_post, post_bit, level(next_cursor, next_post) - level(next_cursor, post_bit));
    cursor_bit = next_cursor;
    post_bit = next_post;
  end

  // SAMPLES
  always @(posedge grid) begin
    real sum;
    int kept;
    sum = 0.0;
    kept = 0;
    for (int k = 0; k < active_count; k++) begin
      int stream;
      stream = active_kind[k] / 2;
      if ($realtime - active_time[k] >= step_ps * (length[stream][active_kind[k] % 2] - 1)) begin
        settled += active_size[k];
      end else begin
        sum += active_size[k] * shape_at(active_kind[k], $realtime - active_time[k]);
        active_time[kept] = active_time[k];
        active_size[kept] = active_size[k];
        active_kind[kept] = active_kind[k];
        kept++;
      end
    end
    active_count = kept;
    current = settled + sum;
  end

endmodule
