`timescale 1ns/1ps

// d_cosim takes one input and one output vector, most significant bit first in the instance
// din  = {clk, pd, resetb, cmpn, cmpp}
// dout = {gclk, det_en, hold, clr, share, cnt_en, ready, ncode[2:0], pcode[2:0]}
module espel_ctrl_cosim (
  input  logic [4:0]  din,
  output logic [12:0] dout
);

  espel_ctrl core (
    .clk    (din[4]),
    .pd     (din[3]),
    .resetb (din[2]),
    .cmpn   (din[1]),
    .cmpp   (din[0]),
    .gclk   (dout[12]),
    .det_en (dout[11]),
    .hold   (dout[10]),
    .clr    (dout[9]),
    .share  (dout[8]),
    .cnt_en (dout[7]),
    .ready  (dout[6]),
    .ncode  (dout[5:3]),
    .pcode  (dout[2:0])
  );

endmodule
