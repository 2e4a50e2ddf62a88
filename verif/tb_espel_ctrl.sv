`timescale 1ns/1ps

module tb_espel_ctrl;

  localparam real PERIOD     = 50.0;
  localparam int  MAX_CYCLES = 33;
  localparam int  LAST_STEP  = 24;
  localparam int  LAST_COUNT = 2 * LAST_STEP;
  localparam int  WAKE_UPS   = 24;

  logic       clk, pd, resetb, dout;
  logic       gclk, det_en, hold, clr, share, cnt_en, ready, pad_driven;
  logic [2:0] ncode, pcode;
  real        pad;

  espel_model dut (
    .dout, .pd, .resetb, .clk, .oe(1'b1), .ie(1'b0), .pad_in(0.0), .ncode, .pcode, .ready, .pad,
    .pad_driven, .din()
  );

  assign gclk   = dut.gclk;
  assign det_en = dut.det_en;
  assign hold   = dut.hold;
  assign clr    = dut.clr;
  assign share  = dut.share;
  assign cnt_en = dut.cnt_en;

  int failures = 0;
  int checks   = 0;
  bit checking = 1'b0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition)
      fail(message);
  endtask

  // inputs start unknown so that their first values are edges
  initial begin
    clk    = 1'b0;
    pd     = 1'b1;
    resetb = 1'b0;
    dout   = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // detector parameter sets
  // The first three are close to the model's tt, ss and ff parameters (Real-number model,
  // Results), the fourth has no level offsets and the fifth trips below V0, so that the
  // comparator is high from the first share on. Columns: VS, ratio, V0, Da, Db, own trip (V).
  typedef enum int {TYPICAL, SLOW, FAST, PLAIN, LOW_TRIP} set_t;

  real sets [5][6] = '{
    '{0.765, 0.969,       0.433,  0.082, -0.017, 0.545},
    '{0.660, 0.961,       0.423,  0.005, -0.045, 0.533},
    '{0.850, 0.969,       0.434,  0.129, -0.014, 0.566},
    '{1.000, 32.0 / 33.0, 0.450,  0.000,  0.000, 0.700},
    '{0.765, 0.969,       0.433,  0.082, -0.017, 0.400}
  };

  // case set-up
  // Each side takes a parameter set and either its own trip (target 0) or a trip placed halfway
  // between the highest level before the target share and the level that share reaches.
  string      set_name [2];
  int         count [2];
  int         last_step;
  logic [2:0] ncode_expected, pcode_expected;

  function automatic real next_level(input int side, input int shares, input real level);
    real toward;
    toward = dut.vs[side] + ((shares % 2) ? dut.offset_a[side] : dut.offset_b[side]);
    return toward - (toward - level) * dut.ratio[side];
  endfunction

  // first share at or above the trip, or LAST_COUNT + 1 when none is within the count
  function automatic int first_crossing(input int side);
    real level = dut.v0[side];
    for (int shares = 1; shares <= LAST_COUNT; shares++) begin
      level = next_level(side, shares, level);
      if (level >= dut.trip[side])
        return shares;
    end
    return LAST_COUNT + 1;
  endfunction

  function automatic logic [2:0] expected_code(input logic [41:0] steps, input int shares);
    int code = 0;
    if (shares > LAST_COUNT)
      return 3'd7;
    for (int index = 0; index < 7; index++)
      if (shares >= steps[6 * index +: 6])
        code++;
    return code[2:0];
  endfunction

  task automatic set_side(input int side, input set_t set, input int target);
    real level, highest;
    set_name[side]     = set.name();
    dut.vs[side]       = sets[set][0];
    dut.ratio[side]    = sets[set][1];
    dut.v0[side]       = sets[set][2];
    dut.offset_a[side] = sets[set][3];
    dut.offset_b[side] = sets[set][4];
    dut.trip[side]     = sets[set][5];
    if (target > 0) begin
      level   = dut.v0[side];
      highest = level;
      for (int shares = 1; shares < target; shares++) begin
        level   = next_level(side, shares, level);
        highest = (level > highest) ? level : highest;
      end
      level = next_level(side, target, level);
      check(level > highest, $sformatf("%s side %0d never rises past its earlier levels at share %0d",
                                       set.name(), side, target));
      dut.trip[side] = (highest + level) / 2.0;
      if (target <= LAST_COUNT)
        check(first_crossing(side) == target,
              $sformatf("%s side %0d trips at share %0d, not %0d", set.name(), side,
                        first_crossing(side), target));
    end
    count[side] = first_crossing(side);
  endtask

  task automatic set_case(input set_t new_n, input int target_n, input set_t new_p, input int target_p);
    set_side(0, new_n, target_n);
    set_side(1, new_p, target_p);
    ncode_expected = expected_code(dut.ctrl.NCODE_STEPS, count[0]);
    pcode_expected = expected_code(dut.ctrl.PCODE_STEPS, count[1]);
    last_step      = ((count[0] > count[1] ? count[0] : count[1]) + 1) / 2;
    if (last_step > LAST_STEP)
      last_step = LAST_STEP;
  endtask

  function automatic string count_text(input int side);
    if (count[side] > LAST_COUNT)
      count_text = $sformatf("over %0d", LAST_COUNT);
    else
      count_text = $sformatf("%0d", count[side]);
  endfunction

  // sequence monitor
  realtime wake_time;
  int      settle_cycles, start_cycles, count_cycles, wake_count = 0;
  bit      measuring = 1'b0;
  bit      ncode_seen [8], pcode_seen [8];

  task automatic begin_wake_up;
    wake_time     = $realtime;
    settle_cycles = 0;
    start_cycles  = 0;
    count_cycles  = 0;
    measuring     = 1'b1;
  endtask

  always @(negedge gclk)
    if (checking) begin
      checks++;
      case ({det_en, hold, clr, share, cnt_en})
        5'b01100: ;
        5'b11100: settle_cycles++;
        5'b10010: start_cycles++;
        5'b10001: count_cycles++;
        default:  fail($sformatf("illegal control set det_en %b hold %b clr %b share %b cnt_en %b",
                                 det_en, hold, clr, share, cnt_en));
      endcase
    end

  realtime code_time = 0.0;

  always @(ncode or pcode)
    code_time = $realtime;

  always @(posedge ready)
    if (checking && measuring) begin
      #0.001;
      wake_count++;
      $display("wake-up %0d: ncode %0d (%s, count %s), pcode %0d (%s, count %s), ready after %0.1f ns",
               wake_count, ncode, set_name[0], count_text(0), pcode, set_name[1],
               count_text(1), $realtime - wake_time);
      check($realtime - wake_time <= MAX_CYCLES * PERIOD,
            $sformatf("ready %0.1f ns after wake-up, over %0d cycles", $realtime - wake_time, MAX_CYCLES));
      check(settle_cycles == 2, $sformatf("%0d settle cycles instead of 2", settle_cycles));
      check(start_cycles == 1, $sformatf("%0d start cycles instead of 1", start_cycles));
      check(count_cycles >= last_step + 1,
            $sformatf("ready after %0d count cycles, before both codes were written (%0d)",
                      count_cycles, last_step + 1));
      check(count_cycles <= last_step + 1,
            $sformatf("counting went on for %0d cycles after both sides were done at %0d",
                      count_cycles, last_step + 1));
      check($realtime - code_time >= PERIOD / 2,
            $sformatf("ready rose %0.3f ns after a code write", $realtime - code_time));
      check(ncode === ncode_expected,
            $sformatf("ncode %b, expected %b for count %s", ncode, ncode_expected, count_text(0)));
      check(pcode === pcode_expected,
            $sformatf("pcode %b, expected %b for count %s", pcode, pcode_expected, count_text(1)));

      // the model latches its own count, which must agree with the bench's recursion
      for (int side = 0; side < 2; side++)
        if (count[side] <= LAST_COUNT)
          check(dut.count[side] == count[side],
                $sformatf("model count %0d on side %0d, bench count %0d", dut.count[side], side, count[side]));

      ncode_seen[ncode_expected] = 1'b1;
      pcode_seen[pcode_expected] = 1'b1;
      measuring = 1'b0;
    end

  // power-down and stopped-clock monitors
  logic [2:0] ncode_held, pcode_held;

  always @(posedge gclk)
    if (checking) begin
      check(pd !== 1'b1, "gclk edge while pd high");
      check(ready !== 1'b1, "gclk edge after ready");
      check(resetb !== 1'b0, "gclk edge while resetb low");
    end

  always @(posedge det_en or posedge cnt_en)
    if (checking)
      check(pd !== 1'b1, "det_en or cnt_en high while pd high");

  always @(posedge resetb)
    if (pd === 1'b1) begin
      ncode_held = ncode;
      pcode_held = pcode;
    end

  always @(posedge pd) begin
    ncode_held = ncode;
    pcode_held = pcode;
    #0.001;
    if (checking)
      check({det_en, hold, clr, share, cnt_en, ready} === 6'b011000,
            $sformatf("controls not parked 1 ps after pd rose (det_en %b hold %b clr %b share %b cnt_en %b ready %b)",
                      det_en, hold, clr, share, cnt_en, ready));
  end

  always @(ncode or pcode)
    if (checking && pd === 1'b1 && resetb === 1'b1)
      fail("code changed while pd high");

  always @(negedge pd)
    if (checking && resetb === 1'b1)
      check(ncode === ncode_held && pcode === pcode_held, "codes at wake-up differ from those at power-down");

  // stimulus
  task automatic wait_ready;
    for (int cycle = 0; cycle < 2 * MAX_CYCLES && ready !== 1'b1; cycle++)
      @(posedge clk);
    check(ready === 1'b1, $sformatf("no ready within %0d cycles", 2 * MAX_CYCLES));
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

  task automatic wait_count;
    for (int cycle = 0; cycle < 2 * MAX_CYCLES && cnt_en !== 1'b1; cycle++)
      @(posedge clk);
    check(cnt_en === 1'b1, "no count phase before the interruption");
  endtask

  task automatic wake_up(input set_t new_n, input int target_n, input set_t new_p, input int target_p,
                         input real offset);
    set_case(new_n, target_n, new_p, target_p);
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

  task automatic interrupted(input set_t new_n, input int target_n, input set_t new_p, input int target_p,
                             input int steps);
    set_case(new_n, target_n, new_p, target_p);
    @(posedge clk);
    #7.0;
    pd = 1'b0;
    begin_wake_up();
    wait_count();
    wait_gclk(steps);
    #(0.3 * PERIOD);
    check(det_en === 1'b1, "det_en low before the interruption");
    pd = 1'b1;
    #0.001;
    check(det_en === 1'b0 && cnt_en === 1'b0, "pd did not clear det_en and cnt_en at once");
    measuring = 1'b0;
    repeat (4) @(posedge clk);
  endtask

  task automatic check_reset_codes(input string where);
    check(ncode === 3'b100 && pcode === 3'b100,
          $sformatf("codes %b %b, not 100, with resetb low %s", ncode, pcode, where));
    check(ready === 1'b0 && det_en === 1'b0 && cnt_en === 1'b0,
          $sformatf("ready, det_en or cnt_en high with resetb low %s", where));
  endtask

  initial begin
    #400_000.0;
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
    check(ncode === 3'b100 && pcode === 3'b100, "codes not 100 after reset release with pd high");

    // counts 1 and 2, the encoder thresholds and one below, 47 to 49 and beyond
    wake_up(TYPICAL,  1, FAST,     2,  3.0);
    wake_up(SLOW,    23, TYPICAL,  1, 31.0);
    wake_up(FAST,    47, SLOW,    24, 12.0);
    wake_up(TYPICAL, 60, PLAIN,   48, 44.0);
    wake_up(SLOW,    49, FAST,    49, 20.0);
    wake_up(PLAIN,    9, TYPICAL, 10, 27.0);
    wake_up(TYPICAL, 10, PLAIN,    9,  8.0);
    wake_up(FAST,    11, SLOW,    12, 38.0);
    wake_up(SLOW,    12, FAST,    11,  0.0);
    wake_up(TYPICAL, 13, PLAIN,   14, 49.0);
    wake_up(PLAIN,   14, TYPICAL, 15, 16.0);
    wake_up(FAST,    15, SLOW,    19, 25.0);
    wake_up(TYPICAL, 24, FAST,    20, 33.0);
    wake_up(PLAIN,   25, TYPICAL, 21,  5.0);
    wake_up(SLOW,    48, PLAIN,   47, 41.0);
    wake_up(FAST,     2, TYPICAL, 60, 22.0);

    // each set's own trip
    wake_up(TYPICAL,  0, TYPICAL,  0, 14.0);
    wake_up(SLOW,     0, FAST,     0, 36.0);
    wake_up(LOW_TRIP, 0, PLAIN,    0, 11.0);

    // pd during the count, then a fresh measurement
    interrupted(TYPICAL, 7, FAST, 41, 10);
    wake_up(SLOW, 31, PLAIN, 41, 16.0);
    interrupted(FAST, 45, TYPICAL, 5, 5);
    wake_up(PLAIN, 18, SLOW, 20, 45.0);

    // reset while ready, then a wake-up from resetb with pd low
    #11.0 pd = 1'b0;
    set_case(TYPICAL, 25, FAST, 11);
    begin_wake_up();
    wait_ready();
    repeat (2) @(posedge clk);
    #5.0 resetb = 1'b0;
    #0.001 check_reset_codes("while ready");
    repeat (3) @(posedge clk);
    check_reset_codes("three cycles later");
    set_case(FAST, 43, PLAIN, 5);
    #9.0 resetb = 1'b1;
    begin_wake_up();
    wait_ready();

    // reset during the count
    repeat (2) @(posedge clk);
    pd = 1'b1;
    repeat (2) @(posedge clk);
    set_case(TYPICAL, 29, SLOW, 40);
    #3.0 pd = 1'b0;
    begin_wake_up();
    wait_count();
    wait_gclk(6);
    #20.0 resetb = 1'b0;
    measuring = 1'b0;
    #0.001 check_reset_codes("during the count");
    repeat (2) @(posedge clk);
    set_case(PLAIN, 9, FAST, 14);
    #30.0 resetb = 1'b1;
    begin_wake_up();
    wait_ready();
    repeat (2) @(posedge clk);
    pd = 1'b1;
    repeat (2) @(posedge clk);

    check(wake_count == WAKE_UPS, $sformatf("%0d completed wake-ups, expected %0d", wake_count, WAKE_UPS));
    for (int code = 0; code < 8; code++) begin
      check(ncode_seen[code], $sformatf("no case expects ncode %0d", code));
      check(pcode_seen[code], $sformatf("no case expects pcode %0d", code));
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
