// Bring-up order of the three trim loops and the tap load.
`timescale 1ps / 1ps

module sequencer #(
  parameter int DUTY_TIMEOUT = 3400,      // clk cycles for the I and Q duty step
  parameter int QUAD_TIMEOUT = 3400       // clk cycles for the quadrature step
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic       retrain,             // one cycle
  input  logic [2:0] loop_done,           // {quad, q, i}, one cycle each
  input  logic [2:0] loop_locked,
  input  logic [2:0] loop_flag,
  output logic [2:0] loop_start,
  output logic [2:0] loop_abort,
  output logic [2:0] locked,
  output logic [2:0] flag,                // flip at a code end or time-out
  output logic       taps_loaded,
  output logic       ready,
  output logic       busy
);

  localparam int TIMER_BITS = $clog2((DUTY_TIMEOUT > QUAD_TIMEOUT ? DUTY_TIMEOUT : QUAD_TIMEOUT) + 1);
  localparam logic [2:0] DUTY_LOOPS = 3'b011;
  localparam logic [2:0] QUAD_LOOP = 3'b100;

  typedef enum logic [2:0] {RESTART, DUTY_START, DUTY_WAIT, QUAD_START, QUAD_WAIT, LOAD, DONE} state_t;

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            pending;         // started and not yet done

  logic [2:0]            finished;
  logic                  step_over;
  logic                  timed_out;

  assign finished  = pending & loop_done;
  assign step_over = (pending & ~loop_done) == '0;
  assign timed_out = (state == DUTY_WAIT && timer == TIMER_BITS'(DUTY_TIMEOUT))
                  || (state == QUAD_WAIT && timer == TIMER_BITS'(QUAD_TIMEOUT));

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state       <= DUTY_START;
      timer       <= '0;
      pending     <= '0;
      loop_start  <= '0;
      loop_abort  <= '0;
      locked      <= '0;
      flag        <= '0;
      taps_loaded <= 1'b0;
      ready       <= 1'b0;
    end else begin
      loop_start <= '0;
      loop_abort <= '0;

      // LOOP RESULTS
      locked <= locked | (finished & loop_locked);
      flag   <= flag | (finished & loop_flag);

      if (retrain) begin
        state       <= RESTART;
        loop_abort  <= '1;
        pending     <= '0;
        locked      <= '0;
        flag        <= '0;
        taps_loaded <= 1'b0;
        ready       <= 1'b0;
      end else begin
        case (state)
          RESTART: state <= DUTY_START;

          DUTY_START: begin
            loop_start <= DUTY_LOOPS;
            pending    <= DUTY_LOOPS;
            timer      <= '0;
            state      <= DUTY_WAIT;
          end

          QUAD_START: begin
            loop_start <= QUAD_LOOP;
            pending    <= QUAD_LOOP;
            timer      <= '0;
            state      <= QUAD_WAIT;
          end

          DUTY_WAIT, QUAD_WAIT: begin
            timer   <= timer + 1'b1;
            pending <= pending & ~loop_done;

            // TIME-OUT
            // A loop still running is stopped and flagged, and the sequence goes on
            // so that the taps load and the link runs with the codes that are there.
            if (timed_out && !step_over) begin
              loop_abort <= pending & ~loop_done;
              flag       <= flag | (pending & ~loop_done) | (finished & loop_flag);
              pending    <= '0;
            end

            if (timed_out || step_over) begin
              if (state == DUTY_WAIT) state <= QUAD_START;
              else                    state <= LOAD;
            end
          end

          LOAD: begin
            taps_loaded <= 1'b1;
            state       <= DONE;
          end

          DONE: ready <= (locked == '1);

          default: state <= RESTART;
        endcase
      end
    end
  end

  assign busy = (state != DONE);

endmodule
