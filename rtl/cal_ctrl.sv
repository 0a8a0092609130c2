`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       ok,
    input  logic       pg,
    input  logic       por_n,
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

  // reset: asserted at once while en is low or vddl's power-on reset is, released through two
  // flops; the flops come back from a loss of vddl in any state, so each return starts from wait
  wire arst_n = en & por_n;
  logic en_q1, en_q2;
  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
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

  // sequencer: one-hot, the wait state all zeros, with eq, cmpclk and run as its own flops.
  // The bit on trial is the lowest set bit of code (the bits below it are still zero), so the
  // search keeps no bit counter: fewer flops, less leakage in power-down. Any other pattern,
  // unknown ones too, returns to wait: the flops clear by reset only on en's edge, and en may
  // be low from power-up with the clock gated.
  logic       settle, integ;
  logic [5:0] code;
  wire        last = code[0];
  wire  [5:0] below = {|code[4:0], |code[3:0], |code[2:0], |code[1:0], code[0], 1'b0};
  wire  [5:0] trial = code & ~below;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      {settle, eq, integ, cmpclk, run} <= 5'b00000;
      code <= 6'd0;
    end else if (!ok_q2) begin
      {settle, eq, integ, cmpclk, run} <= 5'b00000;
      code <= 6'd0;
    end else begin
      case ({settle, eq, integ, cmpclk, run})
        5'b00000: {settle, eq, integ, cmpclk, run} <= 5'b10000;
        5'b10000: begin
          {settle, eq, integ, cmpclk, run} <= 5'b01000;
          code <= 6'b100000;
        end
        5'b01000: {settle, eq, integ, cmpclk, run} <= 5'b00100;
        5'b00100: {settle, eq, integ, cmpclk, run} <= 5'b00010;
        5'b00010: begin
          {settle, eq, integ, cmpclk, run} <= last ? 5'b00001 : 5'b01000;
          code <= (code & ~trial) | (trial & {6{cmp}}) | (trial >> 1);
        end
        5'b00001: ;
        default: begin
          {settle, eq, integ, cmpclk, run} <= 5'b00000;
          code <= 6'd0;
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
    end else if (!ok_q2 || !run) begin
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
