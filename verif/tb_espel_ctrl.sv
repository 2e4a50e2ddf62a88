`timescale 1ns/1ps

module tb_espel_ctrl;

  localparam real PERIOD     = 50.0;
  localparam real CA         = 32.0;
  localparam real CS         = 1.0;
  localparam real VS         = 1.0;
  localparam real V0         = 0.45;
  localparam real STROBE_AT  = 10.0;
  localparam int  MAX_CYCLES = 33;
  localparam int  LAST_STEP  = 24;
  localparam int  LAST_COUNT = 2 * LAST_STEP;

  logic       clk, pd, resetb, cmpn, cmpp;
  logic       gclk, det_en, hold, clr, share, cnt_en, ready;
  logic [2:0] ncode, pcode;

  espel_ctrl dut (.*);

  int failures = 0;
  bit checking = 1'b0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // inputs start unknown so that their first values are edges
  initial begin
    clk    = 1'b0;
    pd     = 1'b1;
    resetb = 1'b0;
    cmpn   = 1'b0;
    cmpp   = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // detector and comparator stand-in
  // While the latched cnt_en is high, one sampling capacitor shares in the low half of gclk and
  // the other in the high half. A strobe follows each share, compares the accumulator as the
  // share left it and holds the result until the next strobe.
  real  ratio = CA / (CA + CS);
  real  vref_n, vref_p, acc_n, acc_p;
  logic share_enable = 1'b0;
  logic high_share = 1'b0;

  task automatic strobe;
    logic above_n, above_p;
    above_n = (acc_n > vref_n);
    above_p = (acc_p > vref_p);
    cmpn <= #(STROBE_AT) above_n;
    cmpp <= #(STROBE_AT) above_p;
  endtask

  always @(negedge gclk) begin
    if (high_share)
      strobe();
    share_enable = cnt_en;
    if (hold) begin
      acc_n = vref_n;
      acc_p = vref_p;
    end else if (share) begin
      acc_n = V0;
      acc_p = V0;
    end else if (share_enable) begin
      acc_n = VS - (VS - acc_n) * ratio;
      acc_p = VS - (VS - acc_p) * ratio;
    end
  end

  always @(posedge gclk) begin
    high_share = share_enable;
    if (high_share) begin
      strobe();
      acc_n = VS - (VS - acc_n) * ratio;
      acc_p = VS - (VS - acc_p) * ratio;
    end
  end

  // case set-up
  real        nstar_n, nstar_p;
  int         count_n, count_p, last_step;
  logic [2:0] ncode_expected, pcode_expected;

  function automatic real threshold(input real nstar);
    return VS - (VS - V0) * (ratio ** nstar);
  endfunction

  function automatic int first_count(input real nstar);
    int count;
    count = $rtoi($ceil(nstar));
    return (count < 1) ? 1 : count;
  endfunction

  function automatic logic [2:0] expected_code(input logic [41:0] steps, input int count);
    int code = 0;
    if (count > LAST_COUNT)
      return 3'd7;
    for (int index = 0; index < 7; index++)
      if (count >= steps[6 * index +: 6])
        code++;
    return code[2:0];
  endfunction

  task automatic set_case(input real new_n, input real new_p);
    nstar_n        = new_n;
    nstar_p        = new_p;
    vref_n         = threshold(new_n);
    vref_p         = threshold(new_p);
    count_n        = first_count(new_n);
    count_p        = first_count(new_p);
    ncode_expected = expected_code(dut.NCODE_STEPS, count_n);
    pcode_expected = expected_code(dut.PCODE_STEPS, count_p);
    last_step      = ((count_n > count_p ? count_n : count_p) + 1) / 2;
    if (last_step > LAST_STEP)
      last_step = LAST_STEP;
  endtask

  // sequence monitor
  realtime wake_time;
  int      settle_cycles, start_cycles, count_cycles, wake_count = 0;
  bit      measuring = 1'b0;

  task automatic begin_wake_up;
    wake_time     = $realtime;
    settle_cycles = 0;
    start_cycles  = 0;
    count_cycles  = 0;
    measuring     = 1'b1;
  endtask

  always @(negedge gclk)
    if (checking)
      case ({det_en, hold, clr, share, cnt_en})
        5'b01100: ;
        5'b11100: settle_cycles++;
        5'b10010: start_cycles++;
        5'b10001: count_cycles++;
        default:  fail($sformatf("illegal control set det_en %b hold %b clr %b share %b cnt_en %b",
                                 det_en, hold, clr, share, cnt_en));
      endcase

  realtime code_time = 0.0;

  always @(ncode or pcode)
    code_time = $realtime;

  always @(posedge ready)
    if (checking && measuring) begin
      #0.001;
      wake_count++;
      $display("wake-up %0d: ncode %0d (n* %0.2f), pcode %0d (n* %0.2f), ready after %0.1f ns",
               wake_count, ncode, nstar_n, pcode, nstar_p, $realtime - wake_time);
      if ($realtime - wake_time > MAX_CYCLES * PERIOD)
        fail($sformatf("ready %0.1f ns after wake-up, over %0d cycles", $realtime - wake_time, MAX_CYCLES));
      if (settle_cycles != 2)
        fail($sformatf("%0d settle cycles instead of 2", settle_cycles));
      if (start_cycles != 1)
        fail($sformatf("%0d start cycles instead of 1", start_cycles));
      if (count_cycles < last_step + 1)
        fail($sformatf("ready after %0d count cycles, before both codes were written (%0d)",
                       count_cycles, last_step + 1));
      if (count_cycles > last_step + 1)
        fail($sformatf("counting went on for %0d cycles after both sides were done at %0d",
                       count_cycles, last_step + 1));
      if ($realtime - code_time < PERIOD / 2)
        fail($sformatf("ready rose %0.3f ns after a code write", $realtime - code_time));
      if (ncode !== ncode_expected)
        fail($sformatf("ncode %b, expected %b for n* %0.2f", ncode, ncode_expected, nstar_n));
      if (pcode !== pcode_expected)
        fail($sformatf("pcode %b, expected %b for n* %0.2f", pcode, pcode_expected, nstar_p));
      measuring = 1'b0;
    end

  // power-down and stopped-clock monitors
  logic [2:0] ncode_held, pcode_held;

  always @(posedge gclk)
    if (checking) begin
      if (pd === 1'b1)
        fail("gclk edge while pd high");
      if (ready === 1'b1)
        fail("gclk edge after ready");
      if (resetb === 1'b0)
        fail("gclk edge while resetb low");
    end

  always @(posedge det_en or posedge cnt_en)
    if (checking && pd === 1'b1)
      fail("det_en or cnt_en high while pd high");

  always @(posedge resetb)
    if (pd === 1'b1) begin
      ncode_held = ncode;
      pcode_held = pcode;
    end

  always @(posedge pd) begin
    ncode_held = ncode;
    pcode_held = pcode;
    #0.001;
    if (checking && {det_en, hold, clr, share, cnt_en, ready} !== 6'b011000)
      fail($sformatf("controls not parked 1 ps after pd rose (det_en %b hold %b clr %b share %b cnt_en %b ready %b)",
                     det_en, hold, clr, share, cnt_en, ready));
  end

  always @(ncode or pcode)
    if (checking && pd === 1'b1 && resetb === 1'b1)
      fail("code changed while pd high");

  always @(negedge pd)
    if (checking && resetb === 1'b1 && (ncode !== ncode_held || pcode !== pcode_held))
      fail("codes at wake-up differ from those at power-down");

  // stimulus
  task automatic wait_ready;
    for (int cycle = 0; cycle < 2 * MAX_CYCLES && ready !== 1'b1; cycle++)
      @(posedge clk);
    if (ready !== 1'b1)
      fail($sformatf("no ready within %0d cycles", 2 * MAX_CYCLES));
  endtask

  // counts gclk edges by clk cycles, so a stopped gclk cannot hang the bench
  task automatic wait_gclk(input int edges);
    int seen = 0;
    for (int cycle = 0; cycle < 2 * MAX_CYCLES && seen < edges; cycle++) begin
      @(posedge clk);
      #0.001;
      if (gclk === 1'b1)
        seen++;
    end
  endtask

  task automatic wake_up(input real new_n, input real new_p, input real offset);
    set_case(new_n, new_p);
    @(posedge clk);
    #(offset);
    pd = 1'b0;
    begin_wake_up();
    wait_ready();
    repeat (3) @(posedge clk);
    #(PERIOD - offset);
    pd = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  task automatic interrupted(input real new_n, input real new_p, input int steps);
    set_case(new_n, new_p);
    @(posedge clk);
    #7.0;
    pd = 1'b0;
    begin_wake_up();
    for (int cycle = 0; cycle < 2 * MAX_CYCLES && cnt_en !== 1'b1; cycle++)
      @(posedge clk);
    if (cnt_en !== 1'b1)
      fail("no count phase before the interruption");
    wait_gclk(steps);
    #(0.3 * PERIOD);
    if (det_en !== 1'b1)
      fail("det_en low before the interruption");
    pd = 1'b1;
    #0.001;
    if (det_en !== 1'b0 || cnt_en !== 1'b0)
      fail("pd did not clear det_en and cnt_en at once");
    measuring = 1'b0;
    repeat (4) @(posedge clk);
  endtask

  task automatic check_reset_codes(input string where);
    if (ncode !== 3'b100 || pcode !== 3'b100)
      fail($sformatf("codes %b %b, not 100, with resetb low %s", ncode, pcode, where));
    if (ready !== 1'b0 || det_en !== 1'b0 || cnt_en !== 1'b0)
      fail($sformatf("ready, det_en or cnt_en high with resetb low %s", where));
  endtask

  initial begin
    #100_000.0;
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1.0;
    checking = 1'b1;
    check_reset_codes("at power-up");
    repeat (3) @(posedge clk);
    #13.0 resetb = 1'b1;
    repeat (3) @(posedge clk);
    if (ncode !== 3'b100 || pcode !== 3'b100)
      fail("codes not 100 after reset release with pd high");

    // counts 1 and 2, 23 and 24, 47 and 48, and saturation, both orders
    wake_up(0.5, 1.6, 3.0);
    wake_up(22.6, 0.5, 31.0);
    wake_up(46.5, 23.4, 12.0);
    wake_up(60.0, 47.5, 44.0);
    wake_up(60.0, 60.0, 20.0);
    wake_up(14.6, 32.4, 27.0);
    wake_up(37.4, 26.4, 8.0);
    wake_up(0.5, 0.5, 38.0);

    // pd during the count, then a fresh measurement
    interrupted(7.0, 41.0, 10);
    wake_up(31.0, 41.0, 16.0);
    interrupted(44.8, 5.2, 5);
    wake_up(18.4, 19.6, 41.0);

    // reset while ready, then a wake-up from resetb with pd low
    #11.0 pd = 1'b0;
    set_case(24.6, 10.6);
    begin_wake_up();
    wait_ready();
    repeat (2) @(posedge clk);
    #5.0 resetb = 1'b0;
    #0.001 check_reset_codes("while ready");
    repeat (3) @(posedge clk);
    check_reset_codes("three cycles later");
    set_case(42.4, 4.4);
    #9.0 resetb = 1'b1;
    begin_wake_up();
    wait_ready();

    // reset during the count
    repeat (2) @(posedge clk);
    pd = 1'b1;
    repeat (2) @(posedge clk);
    set_case(28.8, 39.8);
    #3.0 pd = 1'b0;
    begin_wake_up();
    for (int cycle = 0; cycle < 2 * MAX_CYCLES && cnt_en !== 1'b1; cycle++)
      @(posedge clk);
    wait_gclk(6);
    #20.0 resetb = 1'b0;
    measuring = 1'b0;
    #0.001 check_reset_codes("during the count");
    repeat (2) @(posedge clk);
    set_case(8.2, 13.4);
    #30.0 resetb = 1'b1;
    begin_wake_up();
    wait_ready();
    repeat (2) @(posedge clk);
    pd = 1'b1;
    repeat (2) @(posedge clk);

    if (wake_count != 13)
      fail($sformatf("%0d completed wake-ups, expected 13", wake_count));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
