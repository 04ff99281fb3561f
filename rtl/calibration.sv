// Sets the sense reference from the replica column's 1 and 0, and says when the macro may be accessed.
module calibration #(
  parameter int WAKE_CYCLES   = 4,   // FBVDD and VREF back at the slowest corner
  parameter int SETTLE_CYCLES = 2,   // VREF after a code step of up to 16 codes
  parameter int MIN_WINDOW    = 10   // codes between the 1's trip and the 0's
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic       cal_bypass,
  input  logic [4:0] ref_code,
  input  logic       replica_q,    // 1 while the replica's bitline is below VREF
  output logic [4:0] code,
  output logic       ready,
  output logic       cal_we,
  output logic       cal_re,
  output logic       cal_row,      // replica row 0 holds the 1, row 1 the 0
  output logic       cal_data
);

  typedef enum logic [2:0] {
    WAKE   = 3'b000,
    WRITE  = 3'b001,
    SETTLE = 3'b010,
    READ   = 3'b011,
    RUN    = 3'b100
  } state_t;

  state_t     state;
  logic [1:0] count;
  logic [2:0] step;          // 0 to 4 for code bits 4 to 0, then 5 to judge the window
  logic       target;        // row written or searched
  logic       retry;
  logic [4:0] trip_one;
  logic [4:0] trial;
  logic       done;
  logic       refused;
  logic       bypass;
  logic [4:0] ref_held;

  // PINS TAKEN DURING RESET
  always_latch begin
    if (!rst_n) begin
      bypass   <= cal_bypass;
      ref_held <= ref_code;
    end
  end

  // SEARCH STEP
  // The logic runs on the falling edge, so a read it asks for is taken by the control on the
  // next rising edge and its result is back before the falling edge after that. The result only
  // clears a bit of the trial code, and the window and midpoint are worked out a cycle later from
  // registers, so the amplifier's late output has no adder behind it.
  logic [4:0] mask;
  logic [4:0] kept;
  logic [5:0] window_top;
  logic [5:0] midpoint;
  logic       last_bit;
  logic       judging;
  logic       starting;

  assign mask       = 5'b10000 >> step;
  assign kept       = replica_q ? (trial & ~mask) : trial;
  assign window_top = {1'b0, trip_one} + 6'(MIN_WINDOW);
  assign midpoint   = ({1'b0, trip_one} + {1'b0, trial} + 6'd1) >> 1;
  assign last_bit   = step == 3'd4;
  assign judging    = state == SETTLE && count == 2'(SETTLE_CYCLES - 1) && step == 3'd5;
  assign starting   = state == WAKE && count == 2'(WAKE_CYCLES - 1) && !bypass && !done && !refused;

  // SEQUENCE
  // SLEEP clears the sequence with no clock, since the clock may stop through standby. The code,
  // and whether it was found, stay until the next reset. Every register resets to 0.
  logic clear_n;
  assign clear_n = rst_n & ~sleep;

  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state  <= WAKE;
      count  <= 2'd0;
      step   <= 3'd0;
      target <= 1'b0;
      retry  <= 1'b0;
    end else begin
      case (state)
        WAKE: begin
          if (count != 2'(WAKE_CYCLES - 1)) begin
            count <= count + 2'd1;
          end else if (bypass || done) begin
            state <= RUN;
          end else if (!refused) begin
            state  <= WRITE;
            target <= 1'b0;
          end
        end

        WRITE: begin
          target <= ~target;
          if (target) begin
            state <= SETTLE;
            count <= 2'd0;
            step  <= 3'd0;
          end
        end

        SETTLE: begin
          if (count != 2'(SETTLE_CYCLES - 1)) begin
            count <= count + 2'd1;
          end else if (!judging) begin
            state <= READ;
          end else if ({1'b0, trial} >= window_top) begin
            state <= WAKE;
            count <= 2'd0;
          end else if (!retry) begin
            state  <= WRITE;
            target <= 1'b0;
            retry  <= 1'b1;
          end else begin
            state <= WAKE;
          end
        end

        READ: begin
          state <= SETTLE;
          count <= 2'd0;
          if (!last_bit) begin
            step <= step + 3'd1;
          end else if (!target) begin
            target <= 1'b1;
            step   <= 3'd0;
          end else begin
            step <= 3'd5;
          end
        end

        default: ;
      endcase
    end
  end

  // CODE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial   <= 5'd0;
      done    <= 1'b0;
      refused <= 1'b0;
    end else if (!sleep) begin
      if (starting) begin
        trial <= 5'd16;
      end else if (state == READ) begin
        if (!last_bit) begin
          trial <= kept | (mask >> 1);
        end else if (!target) begin
          trial <= 5'd16;
        end else begin
          trial <= kept;
        end
      end else if (judging) begin
        if ({1'b0, trial} >= window_top) begin
          trial <= midpoint[4:0];
          done  <= 1'b1;
        end else if (!retry) begin
          trial <= 5'd16;
        end else begin
          refused <= 1'b1;
        end
      end
    end
  end

  // The 1's trip is written before it is read, so it needs no reset.
  always_ff @(negedge clk) begin
    if (state == READ && last_bit && !target) begin
      trip_one <= kept;
    end
  end

  // OUTPUTS
  assign ready    = state[2];
  assign code     = bypass ? ref_held : trial;
  assign cal_we   = state == WRITE;
  assign cal_re   = state == READ;
  assign cal_row  = target & ~state[2];
  assign cal_data = state == WRITE && !target;

endmodule
