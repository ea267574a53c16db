// Threshold scan of the pad eye through the monitor.
`timescale 1ps / 1ps

module tscan #(
  parameter int WINDOW = 32,              // cycles a code is held, 128 decisions
  parameter int SETTLE_CYCLES = 8,        // after a code or swap change
  parameter int PHASE_SETTLE = 16         // after a phase change, mondes realigns
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic       start,               // one cycle
  input  logic       clear,               // one cycle, stops the scan and clears results
  input  logic [1:0] phase,
  input  logic [3:0] mon,                 // mon[0] earliest decision

  output logic [6:0] mon_thr,
  output logic       mon_swap,
  output logic [1:0] mon_ph,

  output logic       busy,
  output logic       done,
  output logic       aligned,
  output logic       upper_valid,
  output logic       lower_valid,
  output logic [7:0] upper_edge,          // signed, half DAC steps, 0 if not valid
  output logic [7:0] lower_edge,          // signed, half DAC steps, 0 if not valid
  output logic [6:0] upper_straight,      // first-hit code, swap 0, 0 if none
  output logic [6:0] upper_swapped,       // first-hit code, swap 1
  output logic [6:0] lower_straight,
  output logic [6:0] lower_swapped
);

  localparam int PERIOD = 127;
  localparam int SETTLE_BITS = $clog2(PHASE_SETTLE + SETTLE_CYCLES + 1);
  localparam int WINDOW_BITS = $clog2(WINDOW + 1);
  localparam logic [6:0] MID_CODE = 7'd64;
  localparam logic signed [7:0] LAST_STEP = 8'sd63;

  // PRBS7 PERIOD
  // Bit n of the period from the all-ones seed of the generator. Which bit the
  // monitor sees first is found by the alignment search, so the start is arbitrary.
  function automatic logic [PERIOD-1:0] prbs7_period();
    logic [6:0] history;
    logic [PERIOD-1:0] bits;
    history = '1;
    for (int n = 0; n < PERIOD; n++) begin
      bits[n] = history[6] ^ history[5];
      history = {history[5:0], bits[n]};
    end
    return bits;
  endfunction

  localparam logic [PERIOD-1:0] PRBS7_BITS = prbs7_period();

  typedef enum logic [2:0] {IDLE, SETTLE, ALIGN, COUNT, STEP} state_t;

  state_t                 state;
  logic [PERIOD-1:0]      sent;           // sent[4j] is the bit behind mon_q[j]
  logic [3:0]             mon_q;
  logic [SETTLE_BITS-1:0] settle_count;
  logic [WINDOW_BITS-1:0] window_count;
  logic [6:0]             candidates;
  logic [1:0]             edge_index;     // {lower, swapped}
  logic signed [7:0]      step;           // threshold steps from mid, pad referred
  logic                   walk_started;
  logic                   walk_out;
  logic                   hit;
  logic signed [7:0]      straight_step;
  logic                   straight_valid;
  logic                   slip;           // move to the next alignment
  logic [6:0]             edge_code;

  logic [3:0]             expected;
  logic [3:0]             read;
  logic [3:0]             hits;
  logic                   upper;
  logic signed [7:0]      outward;
  logic                   next_out;
  logic signed [7:0]      next_step;
  logic signed [7:0]      edge_step;
  logic                   edge_found;
  logic                   edge_valid;
  logic                   walk_ends;
  logic signed [7:0]      edge_sum;
  logic                   both_valid;

  // DECISIONS AGAINST THE BITS SENT
  assign expected = {sent[12], sent[8], sent[4], sent[0]};
  assign read     = mon_q ^ {4{mon_swap}};
  assign upper    = !edge_index[1];
  assign hits     = upper ? (expected & ~read) : (~expected & read);
  assign slip     = (state == ALIGN) && !clear && !start && (read != expected);

  // WALK
  // The walk starts at mid threshold, goes outward while the code is clean and
  // inward while it hits. The edge code is the first code that hits, seen from the
  // eye. Each state's edge is placed midway between the last clean code and that
  // code, half a step inward, so the sum of the two states drops one step.
  assign outward    = upper ? 8'sd1 : -8'sd1;
  assign next_out   = walk_started ? walk_out : !hit;
  assign next_step  = next_out ? step + outward : step - outward;
  assign edge_found = walk_started && (hit == walk_out);
  assign edge_step  = walk_out ? step : step + outward;
  assign walk_ends  = (next_step > LAST_STEP) || (next_step < -LAST_STEP);
  assign edge_valid = edge_found && edge_step < LAST_STEP && edge_step > -LAST_STEP;
  assign edge_sum   = straight_step + edge_step - outward;
  assign both_valid = straight_valid && edge_valid;
  assign edge_code  = !edge_valid ? 7'd0 : edge_index[0] ? MID_CODE - 7'(edge_step) : MID_CODE + 7'(edge_step);

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state          <= IDLE;
      sent           <= PRBS7_BITS;
      mon_q          <= '0;
      settle_count   <= '0;
      window_count   <= '0;
      candidates     <= '0;
      edge_index     <= '0;
      step           <= '0;
      walk_started   <= 1'b0;
      walk_out       <= 1'b0;
      hit            <= 1'b0;
      straight_step  <= '0;
      straight_valid <= 1'b0;
      mon_thr        <= MID_CODE;
      mon_swap       <= 1'b0;
      mon_ph         <= '0;
      done           <= 1'b0;
      aligned        <= 1'b0;
      upper_valid    <= 1'b0;
      lower_valid    <= 1'b0;
      upper_edge     <= '0;
      lower_edge     <= '0;
      upper_straight <= '0;
      upper_swapped  <= '0;
      lower_straight <= '0;
      lower_swapped  <= '0;
    end else begin
      mon_q <= mon;

      // REFERENCE
      // Sixteen bits a cycle, one more to try the next alignment.
      sent <= slip ? {sent[16:0], sent[PERIOD-1:17]} : {sent[15:0], sent[PERIOD-1:16]};

      mon_thr <= (state == IDLE) ? MID_CODE : (mon_swap ? MID_CODE - 7'(step) : MID_CODE + 7'(step));

      if (clear || start) begin
        state          <= SETTLE;
        settle_count   <= SETTLE_BITS'(PHASE_SETTLE);
        candidates     <= '0;
        window_count   <= '0;
        edge_index     <= '0;
        step           <= '0;
        walk_started   <= 1'b0;
        mon_swap       <= 1'b0;
        done           <= 1'b0;
        aligned        <= 1'b0;
        upper_valid    <= 1'b0;
        lower_valid    <= 1'b0;
        upper_edge     <= '0;
        lower_edge     <= '0;
        upper_straight <= '0;
        upper_swapped  <= '0;
        lower_straight <= '0;
        lower_swapped  <= '0;
        if (clear)      state  <= IDLE;
        else            mon_ph <= phase;
      end else begin
        case (state)
          IDLE: ;

          SETTLE: begin
            window_count <= '0;
            hit          <= 1'b0;
            if (settle_count != '0) settle_count <= settle_count - 1'b1;
            else if (aligned)       state <= COUNT;
            else                    state <= ALIGN;
          end

          // ALIGNMENT
          // At mid threshold with swap 0, a candidate stands when a whole window of
          // decisions matches. A wrong one differs in half the bits of the period.
          ALIGN: begin
            if (slip) begin
              window_count <= '0;
              candidates   <= candidates + 1'b1;
              if (candidates == 7'(PERIOD - 1)) begin
                done  <= 1'b1;
                state <= IDLE;
              end
            end else if (window_count == WINDOW_BITS'(WINDOW - 1)) begin
              aligned <= 1'b1;
              state   <= COUNT;
              window_count <= '0;
            end else begin
              window_count <= window_count + 1'b1;
            end
          end

          // COUNT
          // A code is left at its first hit, or clean after a whole window.
          COUNT: begin
            window_count <= window_count + 1'b1;
            if (hits != '0) begin
              hit   <= 1'b1;
              state <= STEP;
            end else if (window_count == WINDOW_BITS'(WINDOW - 1)) begin
              state <= STEP;
            end
          end

          STEP: begin
            if (edge_found || walk_ends) begin
              case (edge_index)
                2'd0:    upper_straight <= edge_code;
                2'd1:    upper_swapped  <= edge_code;
                2'd2:    lower_straight <= edge_code;
                default: lower_swapped  <= edge_code;
              endcase

              if (!edge_index[0]) begin
                straight_step  <= edge_step;
                straight_valid <= edge_valid;
              end else if (upper) begin
                upper_edge  <= both_valid ? edge_sum : '0;
                upper_valid <= both_valid;
              end else begin
                lower_edge  <= both_valid ? edge_sum : '0;
                lower_valid <= both_valid;
              end

              edge_index   <= edge_index + 1'b1;
              step         <= '0;
              walk_started <= 1'b0;
              mon_swap     <= !edge_index[0];
              settle_count <= SETTLE_BITS'(SETTLE_CYCLES);
              state        <= SETTLE;
              if (edge_index == 2'd3) begin
                mon_swap <= 1'b0;
                done     <= 1'b1;
                state    <= IDLE;
              end
            end else begin
              walk_started <= 1'b1;
              walk_out     <= next_out;
              step         <= next_step;
              settle_count <= SETTLE_BITS'(SETTLE_CYCLES);
              state        <= SETTLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign busy = (state != IDLE);

endmodule
