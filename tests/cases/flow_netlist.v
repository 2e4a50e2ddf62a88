// test case of flow/gates2spice.tcl: every port on a kit cell, clk on the clock gate alone
module espel_ctrl (clk, pd, resetb, cmpn, cmpp, gclk, det_en, hold, clr, share, cnt_en, ready, ncode, pcode);
  input clk;
  input pd;
  input resetb;
  input cmpn;
  input cmpp;
  output gclk;
  output det_en;
  output hold;
  output clr;
  output share;
  output cnt_en;
  output ready;
  output [2:0] ncode;
  output [2:0] pcode;
  wire active;

  sg13g2_nor2b_1 _1_ (.A(pd), .B_N(resetb), .Y(active));
  sg13g2_and2_1 clock_gate (.A(clk), .B(active), .X(gclk));
  sg13g2_buf_1 _2_ (.A(active), .X(det_en));
  sg13g2_buf_1 _3_ (.A(cmpn), .X(hold));
  sg13g2_buf_1 _4_ (.A(cmpp), .X(clr));
  sg13g2_buf_1 _5_ (.A(cmpn), .X(share));
  sg13g2_buf_1 _6_ (.A(cmpp), .X(cnt_en));
  sg13g2_buf_1 _7_ (.A(cmpn), .X(ready));
  sg13g2_buf_1 _8_ (.A(cmpn), .X(ncode[0]));
  sg13g2_buf_1 _9_ (.A(cmpn), .X(ncode[1]));
  sg13g2_buf_1 _10_ (.A(cmpn), .X(ncode[2]));
  sg13g2_buf_1 _11_ (.A(cmpp), .X(pcode[0]));
  sg13g2_buf_1 _12_ (.A(cmpp), .X(pcode[1]));
  sg13g2_buf_1 _13_ (.A(cmpp), .X(pcode[2]));
  sg13g2_fill_2 FILLER_0_0 ();
endmodule
