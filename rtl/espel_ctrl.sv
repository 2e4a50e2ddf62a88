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

  // encoder tables, count 0 on the left to count 24 on the right, from scripts/encoder_fit.tcl
  // Icarus takes no array parameters, so each table is one flat vector of 3-bit entries.
  localparam logic [74:0] NCODE_TABLE = {
    3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd2,  // 0 to 7
    3'd3, 3'd3, 3'd3, 3'd3, 3'd4, 3'd4, 3'd4, 3'd5,  // 8 to 15
    3'd5, 3'd5, 3'd5, 3'd6, 3'd6, 3'd6, 3'd6, 3'd6,  // 16 to 23
    3'd6                                             // 24
  };
  localparam logic [74:0] PCODE_TABLE = {
    3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd2, 3'd3,  // 0 to 7
    3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd5,  // 8 to 15
    3'd5, 3'd5, 3'd5, 3'd7, 3'd7, 3'd7, 3'd7, 3'd7,  // 16 to 23
    3'd7                                             // 24
  };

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
  logic       gate_latch;
  logic       active;
  logic       sample, saturate, nhit, phit, finish;

  // a compare per entry maps to far fewer cells than an indexed part-select
  function automatic logic [2:0] encode(input logic [74:0] table_bits, input logic [4:0] count);
    encode = 3'd0;
    for (int entry = 0; entry <= LAST_STEP; entry++)
      if (count == entry)
        encode = table_bits[3 * (LAST_STEP - entry) +: 3];
  endfunction

  // clock gate
  // The latch is cleared rather than clocked while pd is high, so CLK toggles no node inside it
  // during power-down. A pd rise can therefore cut a gclk high phase short, while every
  // flip-flop is being cleared anyway.
  assign active = ~pd & resetb;

  always_latch
    if (!active)
      gate_latch <= 1'b0;
    else if (!clk)
      gate_latch <= ~ready;

  assign gclk = clk & gate_latch;

  // wake-up synchroniser
  always_ff @(posedge gclk or negedge active)
    if (!active)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  // comparator sampling
  // The strobe of step k is read at the edge after it, while the counter still holds k.
  // Step 0 carries no strobe of this wake-up, so its comparator level is ignored.
  assign sample   = (state == COUNT) && (step != 5'd0);
  assign saturate = (step == LAST_STEP);
  assign nhit     = sample && !ndone && (cmpn || saturate);
  assign phit     = sample && !pdone && (cmpp || saturate);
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
      ncode <= cmpn ? encode(NCODE_TABLE, step) : SATURATED;

  always_ff @(posedge gclk or negedge resetb)
    if (!resetb)
      pcode <= RESET_CODE;
    else if (phit)
      pcode <= cmpp ? encode(PCODE_TABLE, step) : SATURATED;

  // detector controls
  assign det_en = (state == SETTLE1) || (state == SETTLE2) || (state == START) || (state == COUNT);
  assign share  = (state == START);
  assign cnt_en = (state == COUNT);
  assign hold   = !((state == START) || (state == COUNT));
  assign clr    = hold;

endmodule
