`timescale 1ns/1ps

// Every parameter comes from a plusarg, so the same image runs at any corner. Voltages are in V,
// rates in V/ns and delays in ns. Side 0 is the NMOS detector, side 1 the PMOS one.
module espel_model (
  input  logic       dout,
  input  logic       pd,
  input  logic       resetb,
  input  logic       clk,
  input  logic       oe,
  input  logic       ie,
  input  real        pad_in,
  output logic [2:0] ncode,
  output logic [2:0] pcode,
  output logic       ready,
  output real        pad,
  output logic       pad_driven,
  output logic       din
);

  localparam real DECIDE = 2.0;
  localparam real STEP   = 0.01;

  real vddio, vref;
  real vs[2], ratio[2], v0[2], trip[2], offset_a[2], offset_b[2];
  real rise_vns[8], fall_vns[8], rise_delay[8], fall_delay[8];
  int  rx_points;
  real rx_ratio[], rx_rise[], rx_fall[], rx_rise_delay[], rx_fall_delay[];

  real        acc[2];
  logic [1:0] cmp;
  int         shares;
  int         count[2];
  logic       gclk, det_en, hold, clr, share, cnt_en;
  logic       gate_low, gate_high;
  logic       drive_high;
  real        vt_rise, vt_fall, din_rise_delay, din_fall_delay;
  logic       stage;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "espel_model: no +%s", name);
    return value;
  endfunction

  // parameters
  initial begin
    vddio = required("vddio");
    vref  = required("vref");
    foreach (vs[side]) begin
      vs[side]       = required({"vs_", side ? "p" : "n"});
      ratio[side]    = required({"ratio_", side ? "p" : "n"});
      v0[side]       = required({"v0_", side ? "p" : "n"});
      trip[side]     = required({"trip_", side ? "p" : "n"});
      offset_a[side] = required({"offset_a_", side ? "p" : "n"});
      offset_b[side] = required({"offset_b_", side ? "p" : "n"});
    end
    foreach (rise_vns[code]) begin
      rise_vns[code]   = required($sformatf("rise_vns_%0d", code));
      fall_vns[code]   = required($sformatf("fall_vns_%0d", code));
      rise_delay[code] = required($sformatf("rise_ns_%0d", code));
      fall_delay[code] = required($sformatf("fall_ns_%0d", code));
    end
    read_receiver_table();
  end

  // receiver table, ascending in the unit ratio
  task automatic read_receiver_table;
    int points;
    points = int'(required("rx_points"));
    if (points < 2)
      $fatal(1, "espel_model: +rx_points must be 2 or more");
    rx_ratio      = new[points];
    rx_rise       = new[points];
    rx_fall       = new[points];
    rx_rise_delay = new[points];
    rx_fall_delay = new[points];
    for (int point = 0; point < points; point++) begin
      rx_ratio[point]      = required($sformatf("rx_ratio_%0d", point));
      rx_rise[point]       = required($sformatf("rx_rise_%0d", point));
      rx_fall[point]       = required($sformatf("rx_fall_%0d", point));
      rx_rise_delay[point] = required($sformatf("rx_rise_ns_%0d", point));
      rx_fall_delay[point] = required($sformatf("rx_fall_ns_%0d", point));
      if (point > 0 && rx_ratio[point] <= rx_ratio[point - 1])
        $fatal(1, "espel_model: +rx_ratio_%0d does not ascend", point);
    end
    rx_points = points;
  endtask

  // logic
  espel_ctrl ctrl (
    .clk, .pd, .resetb, .cmpn(cmp[0]), .cmpp(cmp[1]),
    .gclk, .det_en, .hold, .clr, .share, .cnt_en, .ready, .ncode, .pcode
  );

  // accumulators: held at VREF, then Ca shares with Cd for the start level
  initial begin
    cmp      = 2'b00;
    shares   = 0;
    count    = '{0, 0};
    gate_low = 1'b0;
    gate_high = 1'b0;
  end

  always @(hold, share)
    if (hold === 1'b1)
      acc = '{vref, vref};
    else if (share === 1'b1) begin
      acc    = '{v0[0], v0[1]};
      shares = 0;
      count  = '{0, 0};
    end

  // one share on both detectors, then the strobe
  // Csa shares on PH2G and Csb on PH1G. Each moves Ca towards its own level, VS plus the charge
  // that its switches and the comparator leave, so the two steps differ as on the drawn core.
  task automatic take_share(input bit second);
    real level;
    shares++;
    for (int side = 0; side < 2; side++) begin
      level     = vs[side] + (second ? offset_b[side] : offset_a[side]);
      acc[side] = level - (level - acc[side]) * ratio[side];
      cmp[side] <= #(DECIDE) (acc[side] >= trip[side]);
      if (acc[side] >= trip[side] && count[side] == 0)
        count[side] = shares;
    end
  endtask

  // phase generator
  // The count enable is taken while GCLK is high and gates the PH2G share of the low half that
  // follows. That gate is passed on to PH1G in the next high half, so one share follows the
  // fall of the count enable, as in the drawn phase generator.
  always @(posedge gclk) begin
    if (gate_low)
      take_share(1'b0);
    gate_high = gate_low;
  end

  always @(negedge gclk) begin
    if (gate_high)
      take_share(1'b1);
    gate_low = (cnt_en === 1'b1);
  end

  // output stage
  // The pad is driven while READY and OE are both high, and otherwise takes pad_in, the level that
  // the board puts on it. Each edge is a ramp at the rate of the side's code, placed so that it
  // passes 20 percent (rising) or 80 percent (falling) of VDDIO at the measured delay.
  function automatic real ramp_start(input real delay, input real rate);
    ramp_start = delay - 0.2 * vddio / rate;
    if (ramp_start < 0.0)
      ramp_start = 0.0;
  endfunction

  initial begin
    pad        = 0.0;
    pad_driven = 1'b0;
    drive_high = 1'b0;
  end

  always @(ready, oe)
    pad_driven <= #(ramp_start(fall_delay[ncode], fall_vns[ncode])) (ready === 1'b1 && oe === 1'b1);

  always @(dout)
    if (dout === 1'b1)
      drive_high <= #(ramp_start(rise_delay[pcode], rise_vns[pcode])) 1'b1;
    else
      drive_high <= #(ramp_start(fall_delay[ncode], fall_vns[ncode])) 1'b0;

  always #(STEP)
    if (pad_driven) begin
      if (drive_high)
        pad = (pad + rise_vns[pcode] * STEP < vddio) ? pad + rise_vns[pcode] * STEP : vddio;
      else
        pad = (pad - fall_vns[ncode] * STEP > 0.0) ? pad - fall_vns[ncode] * STEP : 0.0;
    end else
      pad = pad_in;

  // receiver
  // Its figures are interpolated in the unit ratio (4 + Ncode) / (8 + Pcode) of the held codes,
  // piecewise linear between the table's points and held beyond its ends.
  function automatic real between(input real lower, input real upper, input real weight);
    return lower + (upper - lower) * weight;
  endfunction

  initial begin
    stage = 1'b0;
    din   = 1'b0;
  end

  always @(ncode, pcode, rx_points)
    if (rx_points > 0 && !($isunknown(ncode) || $isunknown(pcode))) begin : receiver_figures
      real ratio, weight;
      int  low;
      ratio = (4.0 + ncode) / (8.0 + pcode);
      low   = 0;
      while (low < rx_points - 2 && ratio > rx_ratio[low + 1])
        low++;
      weight = (ratio - rx_ratio[low]) / (rx_ratio[low + 1] - rx_ratio[low]);
      weight = (weight < 0.0) ? 0.0 : (weight > 1.0) ? 1.0 : weight;
      vt_rise        = vddio * between(rx_rise[low], rx_rise[low + 1], weight);
      vt_fall        = vddio * between(rx_fall[low], rx_fall[low + 1], weight);
      din_rise_delay = between(rx_rise_delay[low], rx_rise_delay[low + 1], weight);
      din_fall_delay = between(rx_fall_delay[low], rx_fall_delay[low + 1], weight);
    end

  // Schmitt stage, held low while the enable is low
  always @(pad, ie, pd, vt_rise, vt_fall)
    if (ie !== 1'b1 || pd !== 1'b0)
      stage = 1'b0;
    else if ($isunknown(ncode) || $isunknown(pcode))
      stage = 1'bx;
    else if (pad >= vt_rise)
      stage = 1'b1;
    else if (pad <= vt_fall)
      stage = 1'b0;

  always @(stage)
    din <= #((stage === 1'b1) ? din_rise_delay : din_fall_delay) stage;

endmodule
