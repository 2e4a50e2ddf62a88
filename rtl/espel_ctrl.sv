`timescale 1ns/1ps

module espel_ctrl (
  input  logic       clk,
  input  logic       pd,
  input  logic       resetb,
  input  logic       cmpn,
  input  logic       cmpp,
  output logic       gclk,
  output logic       det_en,
  output logic       hold,
  output logic       clr,
  output logic       share,
  output logic       cnt_en,
  output logic       ready,
  output logic [2:0] ncode,
  output logic [2:0] pcode
);

  // encoder thresholds in shares, lowest first, from sweeps/encoder_fit.tcl (generated, do not edit)
  // The code is the number of thresholds at or below the count, so each table stays monotone.
  localparam logic [41:0] NCODE_STEPS = {6'd10, 6'd12, 6'd13, 6'd15, 6'd20, 6'd25, 6'd63};
  localparam logic [41:0] PCODE_STEPS = {6'd10, 6'd12, 6'd13, 6'd15, 6'd20, 6'd21, 6'd63};

  localparam logic [4:0] LAST_STEP  = 5'd24;
  localparam logic [2:0] SATURATED  = 3'd7;
  localparam logic [2:0] RESET_CODE = 3'd4;

  // Adjacent states differ in one bit, so each decoded control sees one input change per step.
  typedef enum logic [2:0] {
    IDLE    = 3'b000,
    SETTLE1 = 3'b001,
    SETTLE2 = 3'b011,
    START   = 3'b010,
    COUNT   = 3'b110,
    LATCH   = 3'b100
  } state_t;

  state_t     state;
  logic [1:0] sync;
  logic [4:0] step;
  logic       ndone, pdone;
  logic       gate_open;
  logic       active;
  logic       nodd, podd;
  logic [5:0] ncount_plus_one, pcount_plus_one;
  logic       sample, saturate, nhit, phit, finish;

  // count + 1 = {step, ~odd} needs no subtractor, so each threshold is a compare against it
  // The thresholds rise, so the compares form a thermometer code, and each code bit is decoded
  // from its edges rather than summed. The sum synthesised to 13 more gates, whose leakage
  // counts against the power-down current.
  function automatic logic [2:0] encode(input logic [41:0] steps, input logic [5:0] count_plus_one);
    logic [6:0] above;
    for (int index = 0; index < 7; index++)
      above[index] = count_plus_one > steps[6 * (6 - index) +: 6];
    encode[2] = above[3];
    encode[1] = (above[1] & ~above[3]) | above[5];
    encode[0] = (above[0] & ~above[1]) | (above[2] & ~above[3]) | (above[4] & ~above[5]) | above[6];
  endfunction

  // clock gate
  // CLK drives this and2 cell alone, so no buffer on the free-running clock toggles through
  // power-down, and with gate_open low no node inside it switches either. gate_open is held by a
  // latch open while gclk is low, so the gate closes after the high half in which READY rises.
  // A wake-up while CLK is high opens the gate at once and shortens the first high phase. Only the
  // synchroniser's first stage changes on that edge, and the second resolves it.
  assign active = ~pd & resetb;

  always_latch
    if (!active)
      gate_open <= 1'b0;
    else if (!gclk)
      gate_open <= ~ready;

  (* keep *) sg13g2_and2_1 clock_gate (.A(clk), .B(gate_open), .X(gclk));

  // wake-up synchroniser
  always_ff @(posedge gclk or negedge active)
    if (!active)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  // comparator sampling
  // Each step holds two shares. The strobe after the first share is read at the falling edge
  // inside the step and kept in nodd and podd, the strobe after the second at the rising edge
  // that ends it, so step k counts 2k - 1 or 2k shares. Step 0 carries no strobe of this wake-up,
  // so its comparator levels are ignored.
  always_ff @(negedge gclk or negedge active)
    if (!active) begin
      nodd <= 1'b0;
      podd <= 1'b0;
    end else begin
      nodd <= cmpn;
      podd <= cmpp;
    end

  assign ncount_plus_one   = {step, ~nodd};
  assign pcount_plus_one   = {step, ~podd};
  assign sample   = (state == COUNT) && (step != 5'd0);
  assign saturate = (step == LAST_STEP);
  assign nhit     = sample && !ndone && (nodd || cmpn || saturate);
  assign phit     = sample && !pdone && (podd || cmpp || saturate);
  assign finish   = (ndone || nhit) && (pdone || phit);

  // sequence
  always_ff @(posedge gclk or negedge active)
    if (!active) begin
      state <= IDLE;
      step  <= 5'd0;
      ndone <= 1'b0;
      pdone <= 1'b0;
      ready <= 1'b0;
    end else begin
      case (state)
        IDLE:    if (sync[1]) state <= SETTLE1;
        SETTLE1: state <= SETTLE2;
        SETTLE2: state <= START;
        START:   state <= COUNT;
        COUNT:   if (finish) state <= LATCH;
        LATCH:   state <= LATCH;
        default: state <= IDLE;
      endcase
      step  <= (state == COUNT) ? step + 5'd1 : 5'd0;
      ndone <= ndone || nhit;
      pdone <= pdone || phit;
      ready <= (state == LATCH);
    end

  // code registers, kept through power-down
  always_ff @(posedge gclk or negedge resetb)
    if (!resetb)
      ncode <= RESET_CODE;
    else if (nhit)
      ncode <= (nodd || cmpn) ? encode(NCODE_STEPS, ncount_plus_one) : SATURATED;

  always_ff @(posedge gclk or negedge resetb)
    if (!resetb)
      pcode <= RESET_CODE;
    else if (phit)
      pcode <= (podd || cmpp) ? encode(PCODE_STEPS, pcount_plus_one) : SATURATED;

  // detector controls
  assign det_en = (state == SETTLE1) || (state == SETTLE2) || (state == START) || (state == COUNT);
  assign share  = (state == START);
  assign cnt_en = (state == COUNT);
  assign hold   = !((state == START) || (state == COUNT));
  assign clr    = hold;

endmodule

`ifndef SYNTHESIS
// behavioural view of the kit's and2 cell for Icarus; Yosys and the flow place the kit's cell
module sg13g2_and2_1 (
  input  logic A,
  input  logic B,
  output logic X
);

  assign X = A & B;

endmodule
`endif
