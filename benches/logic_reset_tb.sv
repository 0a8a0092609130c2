`timescale 1ns / 1ps

module logic_reset_tb;

  // one copy of the logic for each mix of unknown inputs: clk running, x, z or stopped; cmp,
  // ok, pg and por_n each x or z. All start from x and share en; por_n is shared once known.
  localparam int NS = 64;
  localparam real TCK = 1000.0;

  logic clk = 1'bx, en = 1'bx, known = 1'b0, por_n = 1'bx, por_known = 1'b0;
  logic [9:0] outs[NS];
  // gated clock edges while en is not high, where clk is running or stopped
  int gedges[NS];

  genvar g;
  generate
    for (g = 0; g < NS; g++) begin : s
      wire clk_g = known || g % 4 == 0 ? clk : g % 4 == 1 ? 1'bx : g % 4 == 2 ? 1'bz : 1'b0;
      wire cmp_g = known ? 1'b0 : g & 4 ? 1'bz : 1'bx;
      wire ok_g = known ? 1'b1 : g & 8 ? 1'bz : 1'bx;
      wire pg_g = known ? 1'b1 : g & 16 ? 1'bz : 1'bx;
      wire por_g = por_known ? por_n : g & 32 ? 1'bz : 1'bx;
      wire run, eq, cmpclk, ready;
      wire [5:0] t;
      cal_ctrl dut (.clk(clk_g), .en(en), .cmp(cmp_g), .ok(ok_g), .pg(pg_g), .por_n(por_g), .run(run),
                    .eq(eq), .cmpclk(cmpclk), .t(t), .ready(ready));
      assign outs[g] = {run, eq, cmpclk, t, ready};
      always @(posedge dut.gclk) if (en !== 1'b1 && (g % 4 == 0 || g % 4 == 3)) gedges[g]++;
    end
  endgenerate

  // each output bit of each copy counted once a stage
  int checks = 0, unknowns = 0;
  logic seen[NS][6][10];
  string stage_name[6] = '{"en low from power-up, inputs unknown", "en low, inputs known",
                           "after en's release, inputs known", "en low again, inputs unknown",
                           "en high, por_n low, inputs unknown", "after por_n's release, inputs known"};
  string bit_name[10] = '{"ready", "t[0]", "t[1]", "t[2]", "t[3]", "t[4]", "t[5]", "cmpclk", "eq", "run"};

  function automatic string state(input int k, input int b);
    if (b == 0) return k % 4 == 0 ? "running" : k % 4 == 1 ? "x" : k % 4 == 2 ? "z" : "stopped";
    return k & (1 << (b + 1)) ? "z" : "x";
  endfunction

  function automatic string inputs(input int k);
    string c, m, o, p, r;
    c = state(k, 0);
    m = state(k, 1);
    o = state(k, 2);
    p = state(k, 3);
    r = por_known ? $sformatf("%b", por_n) : state(k, 4);
    return $sformatf("clk %s, cmp %s, ok %s, pg %s, por_n %s", c, m, o, p, r);
  endfunction

  task automatic check(input int stage);
    for (int k = 0; k < NS; k++)
      for (int b = 0; b < 10; b++) begin
        logic v;
        v = outs[k][b];
        checks++;
        if (v !== 1'b0 && v !== 1'b1 && !seen[k][stage][b]) begin
          seen[k][stage][b] = 1'b1;
          unknowns++;
          $display("UNKNOWN %s = %b at %0.1f ns; %s; %s", bit_name[b], v, $realtime,
                   stage_name[stage], inputs(k));
        end
      end
  endtask

  initial begin
    foreach (seen[k, st, b]) seen[k][st][b] = 1'b0;
    foreach (gedges[k]) gedges[k] = 0;
    #100;
    en = 1'b0;
    clk = 1'b0;
    #50 check(0);
    #2000 check(0);
    #3000 check(0);
    known = 1'b1;
    por_known = 1'b1;
    por_n = 1'b1;
    #800 check(1);
    @(posedge clk);
    #300 en = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #1 check(2);
    end
    // por_n alone resets, with en high and the other inputs unknown
    #300 por_n = 1'b0;
    known = 1'b0;
    #1 check(4);
    #2000 check(4);
    #3000 check(4);
    known = 1'b1;
    @(posedge clk);
    #300 por_n = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #1 check(5);
    end
    #300 en = 1'b0;
    known = 1'b0;
    por_known = 1'b0;
    #1 check(3);
    #2000 check(3);
    #3000 check(3);
    for (int k = 0; k < NS; k++)
      if (gedges[k] != 0) begin
        unknowns++;
        $display("GATED CLOCK: %0d edges with en low; %s", gedges[k], inputs(k));
      end
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  always #(TCK / 2) if (clk !== 1'bx) clk = ~clk;

endmodule
