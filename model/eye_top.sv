// Far-end eye of the model: the logic's PRBS7 through the driver and channel models.
`timescale 1ps / 1fs

module eye_top;

  localparam real GRID_PS = 1.0;
  localparam int  WRITE_EVERY = 2;      // far-end samples written every this many grid steps

  real  width [0:3];                    // slot widths, slot k opens on the rising edge of pk
  real  period;
  int   words;
  real  write_from;                     // ps
  string wave_path, bits_path;
  int   wave_fd, bits_fd;

  logic clk = 0, rstn = 0;
  logic grid = 0;
  logic slot = 0, data = 0;
  logic measure = 0;
  logic [15:0] word;
  bit   queue [$];
  real  current, far;
  logic valid;

  prbs_gen generator (
    .clk       (clk),
    .rstn      (rstn),
    .enable    (1'b1),
    .pattern   (1'b0),
    .seed_load (1'b0),
    .seed      ('0),
    .data      (word)
  );

  txpath_m driver (
    .grid    (grid),
    .slot    (slot),
    .data    (data),
    .current (current)
  );

  channel_m line (
    .grid    (grid),
    .current (current),
    .measure (measure),
    .far     (far),
    .valid   (valid)
  );

  // SETUP
  initial begin
    string name;
    real value;
    for (int k = 0; k < 4; k++) begin
      name = $sformatf("ui_w%0d_ps=%%f", k);
      if (!$value$plusargs(name, value)) $fatal(1, "eye_top: no +ui_w%0d_ps=", k);
      width[k] = value;
      if (!(width[k] > 10.0 && width[k] < 70.0)) $fatal(1, "eye_top: slot %0d is %f ps wide", k, width[k]);
    end
    period = width[0] + width[1] + width[2] + width[3];
    if (!$value$plusargs("words=%d", words) || words < 2) $fatal(1, "eye_top: no +words=");
    if (!$value$plusargs("write_from_ps=%f", write_from)) $fatal(1, "eye_top: no +write_from_ps=");
    if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "eye_top: no +wave=");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "eye_top: no +bits=");
    wave_fd = $fopen(wave_path, "w");
    bits_fd = $fopen(bits_path, "w");
    if (wave_fd == 0 || bits_fd == 0) $fatal(1, "eye_top: cannot write %s or %s", wave_path, bits_path);
  end

  // LOGIC CLOCK AND GENERATOR
  // clk_ser is four quarter-rate periods, and its words queue up ahead of the slots.
  initial begin
    #1;
    repeat (4) #(2 * period) clk = ~clk;
    rstn = 1;
    forever #(2 * period) clk = ~clk;
  end

  always @(negedge clk) if (rstn) for (int k = 0; k < 16; k++) queue.push_back(word[k]);

  // SLOTS
  // Every nibble starts in slot 1, as in the serialiser.
  initial begin
    int slot_index, sent;
    real edge_time;
    wait (queue.size() >= 16);
    edge_time = $realtime + period;
    slot_index = 1;
    sent = 0;
    while (sent < 16 * words) begin
      #(edge_time - $realtime);
      if (queue.size() == 0) $fatal(1, "eye_top: the generator fell behind the slots");
      data = queue.pop_front();
      slot = ~slot;
      $fwrite(bits_fd, "%0d %.4f\n", data, edge_time);
      sent++;
      edge_time += width[slot_index];
      slot_index = (slot_index + 1) % 4;
    end
    #(edge_time - $realtime);
    $fclose(wave_fd);
    $fclose(bits_fd);
    $display("eye_bits = %0d", sent);
    $display("eye_end_ps = %.1f", $realtime);
    $finish;
  end

  // FAR-END WAVEFORM
  always #(GRID_PS / 2) grid = ~grid;

  // The channel works out only the samples that are written, since its taps are most of the run time.
  always @(posedge grid) measure = ($realtime >= write_from) && ($rtoi($realtime / GRID_PS) % WRITE_EVERY == 0);

  always @(negedge grid) begin
    #(GRID_PS / 4);
    if (measure && valid) $fwrite(wave_fd, "%.3f %.7e\n", $realtime - GRID_PS / 2 - GRID_PS / 4, far);
  end

endmodule
