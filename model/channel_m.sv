// Channel and bench receiver model: far-end differential voltage from the driver's current.
`timescale 1ps / 1fs

module channel_m #(
  parameter int MAX_FINE = 4096,
  parameter int MAX_COARSE = 4096,
  parameter int HISTORY = 32768               // a power of two
) (
  input  logic grid,                    // sample strobe, the driver's current is read half a step later
  input  real  current,                 // A, from txpath_m
  input  logic measure,                 // work out the far end only while this is high
  output real  far,                     // V, rxp - rxn
  output logic valid                    // the history covers every tap
);

  real step_ps;
  int  first;                           // lag of the first fine tap, in steps
  real fine [0:MAX_FINE-1];             // V per A for one step of current
  real coarse [0:MAX_COARSE-1];         // mean of the fine taps over each block
  int  span [0:MAX_COARSE-1];           // block widths in steps, growing along the tail
  int  fine_count, coarse_count, span_count, reach;
  real samples [0:HISTORY-1];
  real running [0:HISTORY-1];           // running sum of samples, for block sums
  int  count = 0;
  localparam int MASK = HISTORY - 1;
  real total = 0.0;
  bit  loaded = 0;

  // PARAMETER FILE
  localparam int KEYS = 5;

  // Keys are matched by an if chain, since a case on a string fails in Icarus 13 after its
  // first match.
  function automatic int key_index(input string key);
    if (key == "step_ps") return 0;
    if (key == "first") return 1;
    if (key == "span") return 2;
    if (key == "fine") return 3;
    if (key == "coarse") return 4;
    return -1;
  endfunction

  function automatic string key_name(input int index);
    case (index)
      0: return "step_ps";
      1: return "first";
      2: return "span";
      3: return "fine";
      4: return "coarse";
      default: return "?";
    endcase
  endfunction

  task automatic load(input string path);
    int fd, n, found, length;
    real value;
    string key;
    reg [8*64-1:0] word;
    reg [8*4096-1:0] rest;
    bit seen [0:KEYS-1];
    foreach (seen[k]) seen[k] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "channel_m: cannot open %s", path);
    while (!$feof(fd)) begin
      // $fscanf leaves a string variable empty in Icarus 13, so each word goes through a vector.
      n = $fscanf(fd, "%s", word);
      if (n != 1) break;
      key = $sformatf("%0s", word);
      if (key.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      n = 1;
      found = key_index(key);
      case (found)
        0: n = $fscanf(fd, "%f", step_ps);
        1: n = $fscanf(fd, "%d", first);
        2, 3, 4: begin
          n = $fscanf(fd, "%d", length);
          if (n != 1 || length < 1 || length > (found == 3 ? MAX_FINE : MAX_COARSE))
            $fatal(1, "channel_m: bad length for %s", key);
          for (int k = 0; k < length; k++) begin
            n = $fscanf(fd, "%f", value);
            if (n != 1) $fatal(1, "channel_m: %s is cut short", key);
            if (found == 2) span[k] = $rtoi(value);
            else if (found == 3) fine[k] = value;
            else coarse[k] = value;
          end
          case (found)
            2: span_count = length;
            3: fine_count = length;
            default: coarse_count = length;
          endcase
        end
        default:   $fatal(1, "channel_m: unknown key %s in %s", key, path);
      endcase
      if (n != 1) $fatal(1, "channel_m: no value for %s", key);
      if (seen[found]) $fatal(1, "channel_m: %s given twice", key);
      seen[found] = 1;
    end
    $fclose(fd);
    for (int k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "channel_m: %s missing from %s", key_name(k), path);
    if (!(step_ps > 0.0) || first < 0) $fatal(1, "channel_m: bad step or first tap");
    if (span_count != coarse_count) $fatal(1, "channel_m: %0d spans for %0d coarse taps", span_count, coarse_count);
    reach = first + fine_count;
    for (int j = 0; j < span_count; j++) begin
      if (span[j] < 1) $fatal(1, "channel_m: span %0d is %0d", j, span[j]);
      reach += span[j];
    end
    if (reach >= HISTORY)
      $fatal(1, "channel_m: the taps reach past the %0d-sample history", HISTORY);
  endtask

  initial begin
    string path;
    far = 0.0;
    valid = 0;
    if (!$value$plusargs("channel_params=%s", path)) $fatal(1, "channel_m: no +channel_params=");
    load(path);
    loaded = 1;
  end

  // CONVOLUTION
  // Taps past the fine part act on block sums of the current, since the skin-effect tail
  // changes little within a block and a 1 ps tap over nanoseconds would be far too slow. The
  // loops index the history directly because function calls dominate the run time in vvp.
  always @(negedge grid) begin
    int now, base, upper, lower;
    real sum;
    if (loaded) begin
      now = count;
      total += current;
      samples[now & MASK] = current;
      running[now & MASK] = total;
      count++;
      valid = (now >= reach);
      if (measure && valid) begin
        sum = 0.0;
        base = now - first;
        for (int m = 0; m < fine_count; m++) sum += fine[m] * samples[(base - m) & MASK];
        upper = base - fine_count;
        for (int j = 0; j < coarse_count; j++) begin
          lower = upper - span[j];
          sum += coarse[j] * (running[upper & MASK] - running[lower & MASK]);
          upper = lower;
        end
        far = sum;
      end
    end
  end

endmodule
