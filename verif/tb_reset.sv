`timescale 1ns/1ps

// Strobed comparators for the reset test: each side reads above from a fixed strobe on.
// Their outputs stay unknown until the first strobe, as a real comparator's latch would.
module tb_reset_comparators #(
  parameter int N_STROBE = 5,
  parameter int P_STROBE = 9
) (
  input  logic gclk,
  input  logic cnt_en,
  output logic cmpn,
  output logic cmpp
);

  logic share_enable = 1'b0;
  int   strobes      = 0;

  always @(negedge gclk)
    share_enable = (cnt_en === 1'b1);

  always @(posedge gclk)
    if (share_enable) begin
      strobes++;
      #10.0;
      cmpn = (strobes >= N_STROBE);
      cmpp = (strobes >= P_STROBE);
    end

endmodule

module tb_reset;

  localparam real PERIOD  = 50.0;
  localparam int  OUTPUTS = 13;

  logic              clk;
  logic              pd_a, resetb_a, pd_b, resetb_b;
  logic              cmpn_a, cmpp_a, cmpn_b, cmpp_b;
  logic [OUTPUTS-1:0] out_a, out_b;

  // instance a is reset with pd unknown, instance b with pd low
  espel_ctrl dut_a (
    .clk, .pd(pd_a), .resetb(resetb_a), .cmpn(cmpn_a), .cmpp(cmpp_a),
    .gclk(out_a[12]), .det_en(out_a[11]), .hold(out_a[10]), .clr(out_a[9]), .share(out_a[8]),
    .cnt_en(out_a[7]), .ready(out_a[6]), .ncode(out_a[5:3]), .pcode(out_a[2:0])
  );

  espel_ctrl dut_b (
    .clk, .pd(pd_b), .resetb(resetb_b), .cmpn(cmpn_b), .cmpp(cmpp_b),
    .gclk(out_b[12]), .det_en(out_b[11]), .hold(out_b[10]), .clr(out_b[9]), .share(out_b[8]),
    .cnt_en(out_b[7]), .ready(out_b[6]), .ncode(out_b[5:3]), .pcode(out_b[2:0])
  );

  tb_reset_comparators #(.N_STROBE(5), .P_STROBE(9)) comparators_a (
    .gclk(out_a[12]), .cnt_en(out_a[7]), .cmpn(cmpn_a), .cmpp(cmpp_a)
  );

  tb_reset_comparators #(.N_STROBE(12), .P_STROBE(3)) comparators_b (
    .gclk(out_b[12]), .cnt_en(out_b[7]), .cmpn(cmpn_b), .cmpp(cmpp_b)
  );

  // unknown output scan
  string names [OUTPUTS] = '{"pcode[0]", "pcode[1]", "pcode[2]", "ncode[0]", "ncode[1]", "ncode[2]",
                             "ready", "cnt_en", "share", "clr", "hold", "det_en", "gclk"};
  bit    checking = 1'b0;
  bit    unknown_a [OUTPUTS];
  bit    unknown_b [OUTPUTS];
  bit    ready_a = 1'b0, ready_b = 1'b0;
  int    unknown_outputs = 0;

  task automatic scan;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      if ($isunknown(out_a[bit_index]) && !unknown_a[bit_index]) begin
        unknown_a[bit_index] = 1'b1;
        $display("unknown at %0.3f ns: dut_a %s is %b", $realtime, names[bit_index], out_a[bit_index]);
      end
      if ($isunknown(out_b[bit_index]) && !unknown_b[bit_index]) begin
        unknown_b[bit_index] = 1'b1;
        $display("unknown at %0.3f ns: dut_b %s is %b", $realtime, names[bit_index], out_b[bit_index]);
      end
    end
  endtask

  always @(out_a or out_b)
    if (checking)
      scan();

  always @(clk)
    if (checking) begin
      #0.001;
      scan();
    end

  always @(posedge out_a[6]) ready_a = 1'b1;
  always @(posedge out_b[6]) ready_b = 1'b1;

  // stimulus, every input unknown at first
  initial begin
    #20.0;
    resetb_a = 1'b0;
    resetb_b = 1'b0;
    pd_b     = 1'b0;

    #20.0;
    clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none

    // one clock low phase closes the gate, then every output must be known
    #(PERIOD);
    checking = 1'b1;
    scan();

    #(4 * PERIOD + 10.0);
    pd_a = 1'b1;
    #(PERIOD);
    resetb_a = 1'b1;
    resetb_b = 1'b1;
    #(PERIOD + 7.0);
    pd_a = 1'b0;

    #(40 * PERIOD);
    pd_a = 1'b1;
    pd_b = 1'b1;
    #(4 * PERIOD);

    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      unknown_outputs += unknown_a[bit_index] + unknown_b[bit_index];

    // a wake-up that never completes leaves ready untested, so it counts too
    if (!ready_a) begin
      $display("dut_a never raised ready");
      unknown_outputs++;
    end
    if (!ready_b) begin
      $display("dut_b never raised ready");
      unknown_outputs++;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
