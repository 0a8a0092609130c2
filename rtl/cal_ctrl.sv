`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       ok,
    input  logic       pg,
    output logic       run,
    output logic       eq,
    output logic       cmpclk,
    output logic [5:0] t,
    output logic       ready
);

  // clock held low while en is low; the kit's gate latches en while clk is low, so gclk
  // has no runt pulse when en changes with clk high
  logic gclk;
  sg13g2_lgcp_1 u_cg (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(en)
  );

  // reset: asynchronous assert, synchronous release
  logic en_q1, en_q2;
  always_ff @(posedge gclk or negedge en) begin
    if (!en) begin
      en_q1 <= 1'b0;
      en_q2 <= 1'b0;
    end else begin
      en_q1 <= 1'b1;
      en_q2 <= en_q1;
    end
  end
  wire rst_n = en_q2;

  // synchronisers
  logic ok_q1, ok_q2, pg_q1, pg_q2;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      ok_q1 <= 1'b0;
      ok_q2 <= 1'b0;
      pg_q1 <= 1'b0;
      pg_q2 <= 1'b0;
    end else begin
      ok_q1 <= ok;
      ok_q2 <= ok_q1;
      pg_q1 <= pg;
      pg_q2 <= pg_q1;
    end
  end

  // sequencer
  typedef enum logic [2:0] {
    S_WAIT   = 3'd0,
    S_SETTLE = 3'd1,
    S_EQ     = 3'd2,
    S_INT    = 3'd3,
    S_CMP    = 3'd4,
    S_DONE   = 3'd5
  } state_t;

  state_t     state;
  logic [2:0] bit_n;
  logic [5:0] code;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= S_WAIT;
      bit_n  <= 3'd5;
      code   <= 6'd0;
      eq     <= 1'b0;
      cmpclk <= 1'b0;
      run    <= 1'b0;
    end else if (!ok_q2) begin
      state  <= S_WAIT;
      bit_n  <= 3'd5;
      code   <= 6'd0;
      eq     <= 1'b0;
      cmpclk <= 1'b0;
      run    <= 1'b0;
    end else begin
      case (state)
        S_WAIT: begin
          state <= S_SETTLE;
        end
        S_SETTLE: begin
          state <= S_EQ;
          bit_n <= 3'd5;
          code  <= 6'b100000;
          eq    <= 1'b1;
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
          end else begin
            code[bit_n]        <= cmp;
            code[bit_n - 3'd1] <= 1'b1;
            bit_n              <= bit_n - 3'd1;
            state              <= S_EQ;
            eq                 <= 1'b1;
          end
        end
        S_DONE: begin
          state <= S_DONE;
        end
        default: begin
          state <= S_WAIT;
        end
      endcase
    end
  end

  // ready: calibrated and pg, 2 low samples to fall, 4 high to rise
  logic [1:0] pg_run;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      ready  <= 1'b0;
      pg_run <= 2'd0;
    end else if (!ok_q2 || state != S_DONE) begin
      ready  <= 1'b0;
      pg_run <= 2'd0;
    end else if (pg_q2 == ready) begin
      pg_run <= 2'd0;
    end else if (ready ? pg_run == 2'd1 : pg_run == 2'd3) begin
      ready  <= pg_q2;
      pg_run <= 2'd0;
    end else begin
      pg_run <= pg_run + 2'd1;
    end
  end

  assign t = code;

endmodule
