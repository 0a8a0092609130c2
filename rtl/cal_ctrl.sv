// cal_ctrl: successive-approximation sequencer of the offset trim, on sg13g2_stdcell at vddl.
// Behaviour as doc/design.md, section "The logic":
//   - reset while en is low: asserted at once (asynchronous), released on a clock edge (en passes
//     two flops, whose output is the reset of everything else);
//   - ok passes two flops;
//   - with both high: 2 clocks to settle, then six bits from the MSB, 3 clocks a bit:
//       EQ  : eq = 1, the trial bit set (eq shorts v1 to vd);
//       INT : eq = 0, v1 integrates the imbalance;
//       CMP : cmpclk = 1, the comparator decides at its rising edge; at the end of this clock the
//             trial bit is kept if cmp = 1 (v1 still above vd), cleared if cmp = 0;
//   - then run = 1 and ready = 1, eq = 0, cmpclk = 0, the code held;
//   - ok falling (after its two flops) with en high drops run and ready and restarts from the
//     settle phase once ok is back.
// Every output is a flop, reset to 0: no glitch and no unknown after reset.
// From en rising (ok already high): 2 clocks (en) + 2 (ok) + 2 (settle) + 18 (bits) = ready
// at the 24th rising clock edge.
`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       ok,
    output logic       run,
    output logic       eq,
    output logic       cmpclk,
    output logic [5:0] t,
    output logic       ready
);

  // ---- reset: asynchronous assert, synchronous release ----
  logic en_q1, en_q2;
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_q1 <= 1'b0;
      en_q2 <= 1'b0;
    end else begin
      en_q1 <= 1'b1;
      en_q2 <= en_q1;
    end
  end
  wire rst_n = en_q2;

  // ---- ok through two flops ----
  logic ok_q1, ok_q2;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ok_q1 <= 1'b0;
      ok_q2 <= 1'b0;
    end else begin
      ok_q1 <= ok;
      ok_q2 <= ok_q1;
    end
  end

  // ---- sequencer ----
  typedef enum logic [2:0] {
    S_WAIT   = 3'd0,  // ok low: code cleared, outputs low
    S_SETTLE = 3'd1,  // second settle clock (the first is the one in which ok_q2 rose)
    S_EQ     = 3'd2,
    S_INT    = 3'd3,
    S_CMP    = 3'd4,
    S_DONE   = 3'd5
  } state_t;

  state_t     state;
  logic [2:0] bit_n;   // bit under trial, 5 down to 0
  logic [5:0] code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= S_WAIT;
      bit_n  <= 3'd5;
      code   <= 6'd0;
      eq     <= 1'b0;
      cmpclk <= 1'b0;
      run    <= 1'b0;
      ready  <= 1'b0;
    end else if (!ok_q2) begin
      state  <= S_WAIT;
      bit_n  <= 3'd5;
      code   <= 6'd0;
      eq     <= 1'b0;
      cmpclk <= 1'b0;
      run    <= 1'b0;
      ready  <= 1'b0;
    end else begin
      case (state)
        S_WAIT: begin
          state <= S_SETTLE;
        end
        S_SETTLE: begin
          state    <= S_EQ;
          bit_n    <= 3'd5;
          code     <= 6'b100000;  // MSB trial
          eq       <= 1'b1;
        end
        S_EQ: begin
          state <= S_INT;
          eq    <= 1'b0;
        end
        S_INT: begin
          state  <= S_CMP;
          cmpclk <= 1'b1;
        end
        S_CMP: begin
          cmpclk <= 1'b0;
          if (bit_n == 3'd0) begin
            code[0] <= cmp;
            state   <= S_DONE;
            run     <= 1'b1;
            ready   <= 1'b1;
          end else begin
            code[bit_n]        <= cmp;
            code[bit_n - 3'd1] <= 1'b1;  // next trial bit
            bit_n              <= bit_n - 3'd1;
            state              <= S_EQ;
            eq                 <= 1'b1;
          end
        end
        S_DONE: begin
          state <= S_DONE;  // code held, run and ready high
        end
        default: begin
          state <= S_WAIT;
        end
      endcase
    end
  end

  assign t = code;

endmodule
