// Swap-averaged flip search of one trim code against its detector.
`timescale 1ps / 1ps

module dutyloop #(
  parameter int SETTLE_CYCLES = 16,       // two 1 ns RC poles, about 10 tau
  parameter int VOTES = 3,                // decisions per code, majority taken
  parameter logic [5:0] MIN_CODE = 6'd1,
  parameter logic [5:0] MAX_CODE = 6'd62,
  parameter logic [5:0] CENTER_CODE = 6'd32
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic       start,               // one cycle, searches from the current code
  input  logic       abort,               // one cycle, back to idle at the centre code
  input  logic       det_out,
  output logic       det_swap,
  output logic       det_clk,
  output logic [5:0] code,
  output logic       done,                // one cycle at the end of a search
  output logic       locked,
  output logic       flag                 // no flip inside MIN_CODE..MAX_CODE
);

  localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);
  localparam int VOTE_BITS = $clog2(VOTES + 2);

  typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} state_t;

  state_t                 state;
  logic [SETTLE_BITS-1:0] settle_count;
  logic [1:0]             strobe_phase;
  logic [VOTE_BITS-1:0]   decision_index;   // 0 is the discarded decision
  logic [VOTE_BITS-1:0]   lower_votes;
  logic                   walk_started;
  logic                   walk_lower;
  logic [5:0]             straight_flip;    // lower code of the flip pair, swap 0

  logic                   sample;
  logic                   last_vote;
  logic [VOTE_BITS-1:0]   votes_after;
  logic                   lower;
  logic [5:0]             flip;
  logic [5:0]             midpoint;

  // DECISION TIMING
  // Each decision takes four cycles. det_clk is high in the first, and det_out is
  // read on the edge that ends the fourth, where the next strobe rises. The read
  // comes first because det_clk only changes after that edge.
  assign sample      = (state == DECIDE) && (strobe_phase == 2'd3);
  assign last_vote   = (decision_index == VOTE_BITS'(VOTES));
  assign votes_after = lower_votes + VOTE_BITS'(decision_index != '0 && (det_out ^ det_swap));
  assign lower       = (2 * int'(votes_after)) > VOTES;

  // FLIP PAIR
  // The pair is the last code of the walk and the one it came from. Its lower
  // code is kept, so the balance lies half a step above it.
  assign flip     = walk_lower ? code : code - 6'd1;
  assign midpoint = 6'((7'(straight_flip) + 7'(flip) + 7'd2) >> 1);

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state          <= IDLE;
      settle_count   <= '0;
      strobe_phase   <= '0;
      decision_index <= '0;
      lower_votes    <= '0;
      walk_started   <= 1'b0;
      walk_lower     <= 1'b0;
      straight_flip  <= '0;
      det_swap       <= 1'b0;
      det_clk        <= 1'b0;
      code           <= CENTER_CODE;
      done           <= 1'b0;
      locked         <= 1'b0;
      flag           <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        state    <= IDLE;
        det_swap <= 1'b0;
        det_clk  <= 1'b0;
        code     <= CENTER_CODE;
        locked   <= 1'b0;
        flag     <= 1'b0;
      end else if (start) begin
        state        <= SETTLE;
        settle_count <= SETTLE_BITS'(SETTLE_CYCLES);
        walk_started <= 1'b0;
        det_swap     <= 1'b0;
        det_clk      <= 1'b0;
        locked       <= 1'b0;
        flag         <= 1'b0;
        if (code < MIN_CODE)      code <= MIN_CODE;
        else if (code > MAX_CODE) code <= MAX_CODE;
      end else begin
        case (state)
          IDLE: ;

          SETTLE: begin
            if (settle_count == '0) begin
              state          <= DECIDE;
              det_clk        <= 1'b1;
              strobe_phase   <= '0;
              decision_index <= '0;
              lower_votes    <= '0;
            end else begin
              settle_count <= settle_count - 1'b1;
            end
          end

          DECIDE: begin
            strobe_phase <= strobe_phase + 1'b1;
            det_clk      <= 1'b0;

            if (sample && !last_vote) begin
              lower_votes    <= votes_after;
              decision_index <= decision_index + 1'b1;
              det_clk        <= 1'b1;
            end

            // STEP, FLIP OR END
            if (sample && last_vote) begin
              state        <= SETTLE;
              settle_count <= SETTLE_BITS'(SETTLE_CYCLES);

              if (walk_started && lower != walk_lower) begin
                if (!det_swap) begin
                  straight_flip <= flip;
                  det_swap      <= 1'b1;
                  walk_started  <= 1'b0;
                end else begin
                  code     <= midpoint;
                  det_swap <= 1'b0;
                  locked   <= 1'b1;
                  done     <= 1'b1;
                  state    <= IDLE;
                end
              end else if ((lower && code == MIN_CODE) || (!lower && code == MAX_CODE)) begin
                code     <= CENTER_CODE;
                det_swap <= 1'b0;
                flag     <= 1'b1;
                done     <= 1'b1;
                state    <= IDLE;
              end else begin
                walk_started <= 1'b1;
                walk_lower   <= lower;
                code         <= lower ? code - 6'd1 : code + 6'd1;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
