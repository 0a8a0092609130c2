`timescale 1ns / 1ps

module logic_tb;

  // the analog side, as v1 - vd at the comparator's input, in mV. One code moves two of the trim
  // DAC's 31 nA units (trimdac_blk) from vd to v1; integrated for the clock between eq's fall and
  // cmpclk's rise on 8.4 pF (Cm1's size) that is 7.4 mV. Offset binary: zero lies between codes
  // 31 and 32, and the range is 31.5 LSB either way.
  localparam real LSB_MV = 7.4;
  localparam real MID = 31.5;
  // comparator noise: its worst resolution in comparator_blk, and the budget (1/2 LSB = 5 sigma)
  localparam real SIG_CMP_MV = 0.074;
  localparam real SIG_BUDGET_MV = LSB_MV / 10.0;
  localparam real TCK = 1000.0;
  localparam real TPD_CMP = 8.0;

  logic clk = 1'b0, en = 1'bx, cmp = 1'b0, ok = 1'b0, pg = 1'b0, por_n = 1'bx;
  wire run, eq, cmpclk, ready;
  wire [5:0] t;

  cal_ctrl dut (.*);

  always #(TCK / 2) clk = ~clk;

  // checks, each counted once a case
  localparam int K_RUN = 0, K_EQ = 1, K_CK = 2, K_T = 3, K_HOLD = 4, K_CODE = 5, K_ROUND = 6,
                 K_ORDER = 7, K_RDY = 8, K_RESET = 9, K_EDGE = 10, K_GCLK = 11, K_NK = 12;
  int failures = 0, calibrations = 0;
  string case_name = "power-up";
  logic [K_NK-1:0] failed = '0;

  task automatic fail(input int k, input string what);
    if (!failed[k]) begin
      failed[k] = 1'b1;
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    failed = '0;
  endtask

  // comparator: decides at cmpclk's rise on the integrated imbalance plus a seeded noise draw,
  // holds until its next rise; eq high at that moment leaves it only the noise
  real vos = 0.0, sigma = SIG_CMP_MV, noise_max = 0.0;
  integer seed = 1;

  always @(posedge cmpclk) begin
    real v, n;
    n = $dist_normal(seed, 0, $rtoi(sigma * 1000.0)) / 1000.0;
    v = eq ? 0.0 : vos - ($itor(t) - MID) * LSB_MV;
    if (fabs(n) / LSB_MV > noise_max) noise_max = fabs(n) / LSB_MV;
    cmp <= #(TPD_CMP) (v + n > 0.0);
  end

  // the SAR ends on the largest code below the balance c* = 31.5 + vos / LSB: it rounds down,
  // leaving v1 above vd by less than one LSB. A decision errs only where noise crosses the
  // residual, so with draws up to N LSB the code lies in [ceil(c* - N) - 1, ceil(c* + N) - 1].
  function automatic real fabs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic int clamp63(input real x);
    return x < 0.0 ? 0 : x > 63.0 ? 63 : $rtoi(x);
  endfunction

  task automatic check_code(input int code);
    real cs, ideal;
    int lo, hi;
    cs = MID + vos / LSB_MV;
    ideal = cs < 0.0 ? 0.0 : cs > 63.0 ? 63.0 : cs;
    lo = clamp63($ceil(cs - noise_max) - 1.0);
    hi = clamp63($ceil(cs + noise_max) - 1.0);
    calibrations++;
    if (fabs($itor(code) - ideal) > 1.0 + noise_max)
      fail(K_CODE, $sformatf("code %0d for c* = %0.3f: more than one LSB off (noise up to %0.3f LSB)",
                             code, cs, noise_max));
    if (code < lo || code > hi)
      fail(K_ROUND, $sformatf("code %0d for c* = %0.3f, not rounded down to %0d..%0d (noise up to %0.3f LSB)",
                              code, cs, lo, hi, noise_max));
  endtask

  // reference: the documented sequence, edge by edge. en and por_n through two flops, then ok
  // and pg through two more; n counts the edges at which the sequencer sees ok high: 1 settle,
  // 2 + 3j eq with bit 5 - j on trial, 4 + 3j cmpclk, 5 + 3j the decision, 20 run.
  int en_age = 0, ok_age = 0, n = 0, rdy_len = 0, pgs_age = 0, done_age = 0;
  logic ok_1 = 0, ok_2 = 0, pg_1 = 0, pg_2 = 0, ok_seen = 0, pg_seen = 0;
  logic r_run = 0, r_eq = 0, r_ck = 0, r_rdy = 0;
  logic [5:0] r_t = '0;
  realtime t_edge = -1.0, t_rstfall = -1.0;

  function automatic string nth(input int k);
    return $sformatf("%0d%s", k, (k % 10 == 1 && k % 100 != 11) ? "st" :
                     (k % 10 == 2 && k % 100 != 12) ? "nd" : (k % 10 == 3 && k % 100 != 13) ? "rd" : "th");
  endfunction

  task automatic compare();
    string at;
    at = $sformatf("at the %s edge after en and por_n rose (ok high for %0d edges), step %0d", nth(en_age),
                   ok_age, n);
    if (en_age < 3) begin
      if ({run, eq, cmpclk, t, ready} !== '0)
        fail(K_RESET, $sformatf("outputs %b %b %b %b %b in reset %s", run, eq, cmpclk, t, ready, at));
      return;
    end
    if (run !== r_run) fail(K_RUN, $sformatf("run = %b %s, expected %b", run, at, r_run));
    if (eq !== r_eq) fail(K_EQ, $sformatf("eq = %b %s, expected %b", eq, at, r_eq));
    if (cmpclk !== r_ck) fail(K_CK, $sformatf("cmpclk = %b %s, expected %b", cmpclk, at, r_ck));
    if (n >= 2 && n < 20 && t !== r_t)
      fail(K_T, $sformatf("t = %b %s, expected %b (trial bit set, decided bits kept)", t, at, r_t));
    if (n >= 20 && t !== r_t)
      fail(K_HOLD, $sformatf("t = %b %s, not held at %b", t, at, r_t));
    if (ready !== r_rdy)
      fail(K_RDY, $sformatf("ready = %b, expected %b: ok's second flop %b, pg's %b for %0d edges, done for %0d edges",
                            ready, r_rdy, ok_seen, pg_seen, pgs_age, done_age));
    if (eq && cmpclk) fail(K_ORDER, $sformatf("eq and cmpclk high together %s", at));
    if (run && (eq || cmpclk)) fail(K_ORDER, $sformatf("eq or cmpclk high with run %s", at));
    if (ready && !run) fail(K_ORDER, $sformatf("ready high with run low %s", at));
  endtask

  always @(posedge clk) begin
    logic pgs;
    int prev_n;
    t_edge = $realtime;
    en_age = en && por_n ? en_age + 1 : 0;
    ok_age = ok ? ok_age + 1 : 0;
    ok_seen = en_age >= 5 && ok_2;
    pgs = en_age >= 5 && pg_2;
    pgs_age = (pgs == pg_seen) ? pgs_age + 1 : 1;
    pg_seen = pgs;
    ok_2 = ok_1;
    ok_1 = ok;
    pg_2 = pg_1;
    pg_1 = pg;
    prev_n = n;
    n = ok_seen ? n + 1 : 0;
    done_age = prev_n >= 20 ? done_age + 1 : 0;
    r_eq = n >= 2 && n <= 17 && (n - 2) % 3 == 0;
    r_ck = n >= 4 && n <= 19 && (n - 4) % 3 == 0;
    r_run = n >= 20;
    if (n == 2) begin
      r_t = 6'b100000;
      noise_max = 0.0;
    end else if (n >= 5 && n <= 20 && (n - 5) % 3 == 0) begin
      int b;
      b = 5 - (n - 5) / 3;
      r_t[b] = cmp;
      if (b > 0) r_t[b-1] = 1'b1;
    end
    if (!ok_seen || prev_n < 20) begin
      r_rdy = 1'b0;
      rdy_len = 0;
    end else if (pg_seen == r_rdy) begin
      rdy_len = 0;
    end else begin
      rdy_len++;
      if (rdy_len == (r_rdy ? 2 : 4)) begin
        r_rdy = pg_seen;
        rdy_len = 0;
      end
    end
    #1;
    compare();
    if (n == 20 && run === 1'b1) check_code(t);
  end

  // en low or por_n low resets at once
  task automatic reset_fall(input string what);
    t_rstfall = $realtime;
    en_age = 0;
    n = 0;
    r_run = 0;
    r_eq = 0;
    r_ck = 0;
    r_rdy = 0;
    rdy_len = 0;
    #1;
    if ({run, eq, cmpclk, t, ready} !== '0)
      fail(K_RESET, $sformatf("outputs %b %b %b %b %b 1 ns after %s fell", run, eq, cmpclk, t, ready, what));
  endtask
  always @(negedge en) reset_fall("en");
  always @(negedge por_n) reset_fall("por_n");

  // outputs move only at clk's rise or a reset's fall
  always @(run or eq or cmpclk or t or ready)
    if ($realtime != t_edge && $realtime != t_rstfall && $realtime > 0)
      fail(K_EDGE, $sformatf("an output moved at %0.1f ns, off clk's rising edge", $realtime));

  // the gated clock rises only at clk's rise with en high, and at every such rise once en has
  // been high through clk's low phase before it
  int gclk_edges = 0;
  logic en_lo_phase = 1'b0;
  always @(negedge clk) en_lo_phase = en;
  always @(posedge dut.gclk) begin
    gclk_edges++;
    if (en !== 1'b1)
      fail(K_GCLK, $sformatf("gated clock edge at %0.1f ns with en = %b", $realtime, en));
    if ($rtoi($realtime) % $rtoi(TCK) != $rtoi(TCK / 2) || clk !== 1'b1)
      fail(K_GCLK, $sformatf("gated clock edge at %0.1f ns, off clk's rising edge", $realtime));
  end
  always @(posedge clk) begin
    #0.5;
    if (en_lo_phase === 1'b1 && en === 1'b1 && dut.gclk !== 1'b1)
      fail(K_GCLK, $sformatf("no gated clock edge at %0.1f ns with en high", $realtime - 0.5));
  end

  // stimulus: inputs change only at a phase of the clock, never on its rising edge
  task automatic upto(input int k, input real ph);
    realtime last;
    repeat (k) @(posedge clk);
    last = $floor(($realtime - TCK / 2) / TCK) * TCK + TCK / 2;
    if (last + ph * TCK <= $realtime) $fatal(1, "stimulus behind the clock at %0.1f ns", $realtime);
    #(last + ph * TCK - $realtime);
  endtask

  task automatic cal_from_en(input real cs, input real ph);
    vos = (cs - MID) * LSB_MV;
    upto(2, ph);
    en = 1'b1;
    upto(30, 0.5);
    en = 1'b0;
  endtask

  function automatic real phase(input int i);
    return 0.05 + 0.9 * ((i * 37) % 100) / 100.0;
  endfunction

  function automatic real urand(input real lo, input real hi);
    return lo + (hi - lo) * $dist_uniform(seed, 0, 100000) / 100000.0;
  endfunction

  initial begin
    // vddl's reset, then en, from unknown to low at power-up, as the supply comes up under them;
    // the reset releases two clocks later
    #5 por_n = 1'b0;
    #5 en = 1'b0;
    upto(2, 0.5);
    por_n = 1'b1;
    upto(2, 0.5);

    // codes at quarter steps, over and beyond the range: 0.25 LSB is 25 sigma of the noise,
    // so every code is floor(c*) clamped to 0..63
    begin_case("offset sweep, c* -3.75 to 66.75");
    sigma = SIG_CMP_MV;
    seed = 1;
    ok = 1'b1;
    pg = 1'b1;
    for (int i = 0; i < 142; i++) cal_from_en(-3.75 + 0.5 * i, phase(i));

    begin_case("random offsets, noise at its budget");
    sigma = SIG_BUDGET_MV;
    seed = 2;
    for (int i = 0; i < 200; i++) cal_from_en(urand(-2.0, 65.0), phase(i));

    // ok low at every step of a calibration and of the done state, sampled once, twice or long
    begin_case("ok falling and rising, during and after a calibration");
    sigma = SIG_CMP_MV;
    seed = 3;
    vos = (41.25 - MID) * LSB_MV;
    for (int k = 0; k <= 34; k++) begin
      for (int w = 0; w < 4; w++) begin
        upto(2, 0.5);
        en = 1'b1;
        upto(k, k == 0 ? 0.6 : 0.3);
        ok = 1'b0;
        if (w < 3) upto(w, w == 0 ? (k == 0 ? 0.9 : 0.8) : 0.1);
        else upto(5, 0.3);
        ok = 1'b1;
        upto(30, 0.5);
        en = 1'b0;
      end
    end
    // ok rising during en's synchroniser and after it
    for (int k = 0; k <= 8; k++) begin
      ok = 1'b0;
      upto(2, 0.5);
      en = 1'b1;
      upto(k, 0.7);
      ok = 1'b1;
      upto(30, 0.5);
      en = 1'b0;
    end

    // en low at every step, short (between two edges) and long
    begin_case("en toggled in every state");
    seed = 4;
    vos = (22.75 - MID) * LSB_MV;
    for (int k = 0; k <= 36; k++) begin
      for (int w = 0; w < 2; w++) begin
        upto(2, 0.5);
        en = 1'b1;
        upto(k, k == 0 ? 0.8 : 0.4);
        en = 1'b0;
        if (w == 0) upto(k == 0 ? 1 : 0, k == 0 ? 0.2 : 0.7);
        else upto(3, 0.2);
        en = 1'b1;
        upto(30, 0.5);
        en = 1'b0;
      end
    end

    // por_n low with en high at every step of a calibration and of the done state (ready high
    // from the 28th edge), between two edges, for one clock and for three: ready falls, and a
    // fresh calibration follows with ready low until pg's count
    begin_case("por_n low in every state");
    seed = 9;
    vos = (37.25 - MID) * LSB_MV;
    for (int k = 0; k <= 36; k++) begin
      for (int w = 0; w < 3; w++) begin
        upto(2, 0.5);
        en = 1'b1;
        upto(k, k == 0 ? 0.6 : 0.3);
        por_n = 1'b0;
        if (w == 0) #(0.3 * TCK);
        else upto(w == 1 ? 1 : 3, 0.1);
        por_n = 1'b1;
        upto(30, 0.5);
        if (ready !== 1'b1) fail(K_RDY, $sformatf("ready not back 30 edges after por_n returned (%0d edges after en)", k));
        en = 1'b0;
      end
    end
    // por_n low while en is low, and falling with en
    for (int k = 0; k < 3; k++) begin
      upto(2, 0.5);
      por_n = 1'b0;
      upto(k, 0.7);
      en = 1'b1;
      upto(2, 0.2);
      por_n = 1'b1;
      upto(30, 0.5);
      por_n = 1'b0;
      en = 1'b0;
      upto(2, 0.5);
      por_n = 1'b1;
    end

    // pg low for under a clock at ten phases, then pulses of two samples and longer
    begin_case("pg pulses in the done state");
    seed = 5;
    vos = (9.25 - MID) * LSB_MV;
    upto(2, 0.5);
    en = 1'b1;
    upto(30, 0.5);
    for (int i = 0; i < 10; i++) begin
      upto(3, 0.05 + 0.1 * i);
      pg = 1'b0;
      #(900);
      pg = 1'b1;
    end
    for (int i = 0; i < 10; i++) begin
      upto(10, 0.05 + 0.1 * i);
      pg = 1'b0;
      #(1100);
      pg = 1'b1;
    end
    for (int w = 2; w <= 12; w += 2) begin
      upto(10, 0.35);
      pg = 1'b0;
      upto(w, 0.65);
      pg = 1'b1;
    end
    // pg high for 3 to 5 samples while ready is low
    for (int w = 3; w <= 5; w++) begin
      upto(10, 0.5);
      pg = 1'b0;
      upto(8, 0.5);
      pg = 1'b1;
      upto(w, 0.2);
      pg = 1'b0;
    end
    upto(8, 0.5);
    pg = 1'b1;
    upto(10, 0.5);
    en = 1'b0;

    begin_case("pg during a calibration");
    seed = 6;
    for (int k = 0; k <= 30; k++) begin
      pg = 1'b0;
      upto(2, 0.5);
      en = 1'b1;
      for (int j = 0; j < k % 4; j++) begin
        upto(3, 0.2);
        pg = 1'b1;
        upto(1, 0.9);
        pg = 1'b0;
      end
      upto(k + 1, 0.6);
      pg = 1'b1;
      upto(36, 0.5);
      en = 1'b0;
    end
    pg = 1'b1;

    // pg low through a restart by ok, then by en: run again with the same code, ready only
    // once pg is back
    begin_case("pg held low through a restart");
    seed = 7;
    vos = (50.75 - MID) * LSB_MV;
    upto(2, 0.5);
    en = 1'b1;
    upto(30, 0.5);
    pg = 1'b0;
    upto(6, 0.5);
    ok = 1'b0;
    upto(3, 0.5);
    ok = 1'b1;
    upto(40, 0.5);
    pg = 1'b1;
    upto(10, 0.5);
    pg = 1'b0;
    upto(6, 0.5);
    en = 1'b0;
    upto(3, 0.5);
    en = 1'b1;
    upto(40, 0.5);
    pg = 1'b1;
    upto(10, 0.5);
    en = 1'b0;

    // en, ok and pg at random phases and lengths; new offsets only while en is low
    begin_case("random en, por_n, ok and pg");
    seed = 8;
    sigma = SIG_BUDGET_MV;
    for (int i = 0; i < 1500; i++) begin
      int a;
      a = $dist_uniform(seed, 0, 99);
      if (a < 8) begin
        upto($dist_uniform(seed, 1, 3), urand(0.05, 0.45));
        en = 1'b0;
        vos = (urand(-2.0, 65.0) - MID) * LSB_MV;
        upto($dist_uniform(seed, 0, 4), urand(0.55, 0.95));
        en = 1'b1;
      end else if (a < 12) begin
        upto($dist_uniform(seed, 1, 3), urand(0.05, 0.45));
        por_n = 1'b0;
        upto($dist_uniform(seed, 0, 4), urand(0.55, 0.95));
        por_n = 1'b1;
      end else if (a < 20) begin
        upto($dist_uniform(seed, 1, 3), urand(0.05, 0.45));
        ok = 1'b0;
        upto($dist_uniform(seed, 0, 6), urand(0.55, 0.95));
        ok = 1'b1;
      end else if (a < 60) begin
        upto($dist_uniform(seed, 1, 3), urand(0.05, 0.45));
        pg = 1'b0;
        upto($dist_uniform(seed, 0, 8), urand(0.55, 0.95));
        pg = 1'b1;
      end else begin
        upto($dist_uniform(seed, 1, 30), urand(0.05, 0.95));
      end
    end
    upto(30, 0.5);
    en = 1'b0;
    upto(2, 0.5);

    $display("gated_clock_edges = %0d", gclk_edges);
    $display("calibrations = %0d", calibrations);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
