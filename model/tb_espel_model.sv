`timescale 1ns/1ps

// One wake-up, two pad edges and a received triangle on the same timeline as the whole-circuit
// deck of the model bench, which passes its times (ns) as plusargs.
module tb_espel_model;

  localparam real PERIOD = 50.0;
  localparam real STEP   = 0.01;

  logic       dout, pd, resetb, clk, oe, ie;
  logic [2:0] ncode, pcode;
  logic       ready, pad_driven, din;
  real        pad, pad_in;

  real  reset_ns, pd_fall_ns, clk_start_ns, dout_rise_ns, dout_fall_ns, stop_ns;
  real  oe_fall_ns, rx_start_ns, rx_peak_ns, rx_end_ns;
  real  vddio;
  real  ready_ns;
  real  rise20_ns, rise80_ns, fall80_ns, fall20_ns;
  real  rx_vt_up, rx_vt_down;
  real  previous_pad, previous_ns;
  int   faults;

  espel_model model (
    .dout, .pd, .resetb, .clk, .oe, .ie, .pad_in, .ncode, .pcode, .ready, .pad, .pad_driven, .din
  );

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "tb_espel_model: no +%s", name);
    return value;
  endfunction

  // crossing time between two samples, linearly interpolated
  function automatic real crossing(input real level);
    crossing = previous_ns + (level - previous_pad) * STEP / (pad - previous_pad);
  endfunction

  // stimulus
  initial begin
    reset_ns     = required("reset_ns");
    pd_fall_ns   = required("pd_fall_ns");
    clk_start_ns = required("clk_start_ns");
    dout_rise_ns = required("dout_rise_ns");
    dout_fall_ns = required("dout_fall_ns");
    stop_ns      = required("stop_ns");
    oe_fall_ns   = required("oe_fall_ns");
    rx_start_ns  = required("rx_start_ns");
    rx_peak_ns   = required("rx_peak_ns");
    rx_end_ns    = required("rx_end_ns");
    vddio        = required("vddio");
    ready_ns     = -1.0;
    rise20_ns    = -1.0;
    rise80_ns    = -1.0;
    fall80_ns    = -1.0;
    fall20_ns    = -1.0;
    rx_vt_up     = -1.0;
    rx_vt_down   = -1.0;
    faults       = 0;
    dout   = 1'b0;
    pd     = 1'b1;
    resetb = 1'b0;
    clk    = 1'b0;
    oe     = 1'b1;
    ie     = 1'b0;
    pad_in = 0.0;
    fork
      #(reset_ns) resetb = 1'b1;
      #(pd_fall_ns) pd = 1'b0;
      #(dout_rise_ns) dout = 1'b1;
      #(dout_fall_ns) dout = 1'b0;
      #(oe_fall_ns) begin
        oe = 1'b0;
        ie = 1'b1;
      end
      begin
        #(clk_start_ns);
        forever begin
          clk = 1'b1;
          #(PERIOD / 2.0) clk = 1'b0;
          #(PERIOD / 2.0);
        end
      end
    join_none
  end

  always @(posedge ready)
    if (ready_ns < 0.0)
      ready_ns = $realtime;

  // receive source: 0 until rx_start_ns, up to VDDIO at rx_peak_ns and back to 0 at rx_end_ns
  always #(STEP)
    if ($realtime <= rx_start_ns || $realtime >= rx_end_ns)
      pad_in = 0.0;
    else if ($realtime <= rx_peak_ns)
      pad_in = vddio * ($realtime - rx_start_ns) / (rx_peak_ns - rx_start_ns);
    else
      pad_in = vddio * (rx_end_ns - $realtime) / (rx_end_ns - rx_peak_ns);

  // the pad must float until READY, and again once OE has fallen
  always @(posedge pad_driven)
    if (ready !== 1'b1 || oe !== 1'b1) begin
      $display("FAIL pad driven at %.3f ns with READY or OE low", $realtime);
      faults++;
    end

  initial begin
    #(required("rx_start_ns"));
    if (pad_driven !== 1'b0) begin
      $display("FAIL pad still driven when the receive source starts");
      faults++;
    end
  end

  // thresholds: the pad when DIN rises on the way up and falls on the way down
  always @(posedge din)
    if ($realtime > rx_start_ns && rx_vt_up < 0.0)
      rx_vt_up = pad;

  always @(negedge din)
    if ($realtime > rx_peak_ns && rx_vt_down < 0.0)
      rx_vt_down = pad;

  // 20 and 80 percent crossings of each edge
  initial begin
    previous_pad = 0.0;
    previous_ns  = 0.0;
    forever begin
      #(STEP);
      if ($realtime > dout_rise_ns && $realtime < dout_fall_ns) begin
        if (rise20_ns < 0.0 && previous_pad < 0.2 * vddio && pad >= 0.2 * vddio)
          rise20_ns = crossing(0.2 * vddio);
        if (rise80_ns < 0.0 && previous_pad < 0.8 * vddio && pad >= 0.8 * vddio)
          rise80_ns = crossing(0.8 * vddio);
      end
      if ($realtime > dout_fall_ns) begin
        if (fall80_ns < 0.0 && previous_pad > 0.8 * vddio && pad <= 0.8 * vddio)
          fall80_ns = crossing(0.8 * vddio);
        if (fall20_ns < 0.0 && previous_pad > 0.2 * vddio && pad <= 0.2 * vddio)
          fall20_ns = crossing(0.2 * vddio);
      end
      previous_pad = pad;
      previous_ns  = $realtime;
    end
  end

  // figures
  initial begin
    #(required("stop_ns"));
    if (ready_ns < 0.0 || ready_ns > dout_rise_ns) begin
      $display("FAIL READY did not rise before the first DOUT edge");
      faults++;
    end
    if (rise80_ns < 0.0 || fall20_ns < 0.0) begin
      $display("FAIL the pad did not complete both edges");
      faults++;
    end
    $display("count_n = %0d", model.count[0]);
    $display("count_p = %0d", model.count[1]);
    $display("ncode = %0d", ncode);
    $display("pcode = %0d", pcode);
    $display("ready_us = %.4f", (ready_ns - pd_fall_ns) * 1e-3);
    $display("rise_vns = %.4f", 0.6 * vddio / (rise80_ns - rise20_ns));
    $display("fall_vns = %.4f", 0.6 * vddio / (fall20_ns - fall80_ns));
    $display("rx_vt_rise_frac = %.5f", rx_vt_up / vddio);
    $display("rx_vt_fall_frac = %.5f", rx_vt_down / vddio);
    $display("faults = %0d", faults);
    if (faults > 0)
      $fatal(1, "tb_espel_model: %0d faults", faults);
    $finish;
  end

endmodule
