espel whole circuit: power-up, reset, interrupted and full wake-ups, pad edges, output enable and receiver
.include $ROOT/benches/ctrl_rtl.inc
.include $ROOT/spice/espel.spice

.param vref=0.55

* gear: under trapezoidal integration the step collapsed on the receiver's regenerative edge at
* ff, 105 C, 3.6 V, even with the wiring estimates inside espel_rx
.option method=gear

* supplies, vddio first
vvddio vddio 0 pwl(0 0 0.2u {vddio})
vvdd vdd 0 pwl(0 0 0.25u 0 0.35u {vdd})

* control pins through 200 ohm with 200 ps edges: reset released with pd high, a wake-up cut
* short during counting, a full one, pd high again and a last wake-up
vrstb rstb_s 0 pwl(0 0 0.45u 0 0.4502u {vdd})
rrstb rstb_s rstb 200
vpd pd_s 0 pwl(0 0 0.25u 0 0.35u {vdd} 0.6u {vdd} 0.6002u 0 1.05u 0 1.0502u {vdd}
+ 1.2u {vdd} 1.2002u 0 2.65u 0 2.6502u {vdd} 2.75u {vdd} 2.7502u 0)
rpd pd_s pd 200
vclk clk_s 0 pulse(0 {vdd} 0.4u 200p 200p 24.8n 50n)
rclk clk_s clk 200
vdout dout_s 0 pwl(0 0 0.5u 0 0.5002u {vdd} 0.55u {vdd} 0.5502u 0 1.0u 0 1.0002u {vdd}
+ 1.03u {vdd} 1.0302u 0 2.5u 0 2.5002u {vdd} 2.55u {vdd} 2.5502u 0 3.85u 0 3.8502u {vdd} 3.9u {vdd} 3.9002u 0)
rdout dout_s dout 200

* after the last wake-up OE falls and IE rises; DOUT pulses once while OE is low, and the pad must
* not follow it
voe oe_s 0 pwl(0 0 0.25u 0 0.35u {vdd} 3.8u {vdd} 3.8002u 0)
roe oe_s oe 200
vie ie_s 0 pwl(0 0 3.8u 0 3.8002u {vdd})
rie ie_s ie 200

* references, board source with decoupling
vrefn refn_s 0 {vref}
rrefn refn_s vrefn 1k
crefn vrefn 0 20p
vrefp refp_s 0 {vref}
rrefp refp_s vrefp 1k
crefp vrefp 0 20p

xdut dout pd rstb clk vrefn vrefp pad nc2 nc1 nc0 pc2 pc1 pc0 ready oe ie din vdd vddio 0 espel
cdin din 0 20f

* pad load: 2 pf pad, 20 ohm, 10 pf board
vpadm pad padx 0
cpad padx 0 2p
rser padx load 20
cload load 0 10p

* code and ready loads
cnc2 nc2 0 5f
cnc1 nc1 0 5f
cnc0 nc0 0 5f
cpc2 pc2 0 5f
cpc1 pc1 0 5f
cpc0 pc0 0 5f
cready ready 0 5f

* receive source: a switch that closes 150 ns after OE falls connects 50 ohm and a source that
* rises to VDDIO and falls back in 300 ns each way (thresholds), then steps up and down in 1 ns
* (delays)
vrx rx_s 0 pwl(0 0 3.95u 0 4.25u {vddio} 4.55u 0 4.6u 0 4.601u {vddio} 4.65u {vddio} 4.651u 0)
rrx rx_s rx_r 50
vrxon rxon 0 pwl(0 0 3.95u 0 3.951u 1)
srx rx_r pad rxon 0 rxswitch
.model rxswitch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.control
set num_threads=1
save v(load) v(ready) v(vddio) i(vpadm) v(nc2) v(nc1) v(nc0) v(pc2) v(pc1) v(pc0)
+ v(xdut.xcore.stb) v(xdut.xcore.accn) v(xdut.xcore.accp) v(xdut.dout_h)
+ v(xdut.xcore.xndet_vs) v(xdut.xcore.xpdet_vs) v(xdut.xdrv.pgb) v(xdut.xdrv.pg0) v(xdut.xdrv.pg1) v(xdut.xdrv.pg2)
+ v(xdut.xdrv.ngb) v(xdut.xdrv.ng0) v(xdut.xdrv.ng1) v(xdut.xdrv.ng2) v(xdut.cnt) v(xdut.cmpn) v(xdut.cmpp)
+ v(pad) v(din) v(vdd)
tran 0.5n 4.7u

let vio = v(vddio)[length(v(vddio)) - 1]
let vcore = 0.5 * v(ready)[0] + 0.6
let faults = 0

* ready of the two complete wake-ups
let t_ready2 = -1
let t_ready3 = -1
meas tran t_ready2 when v(ready)=0.6 rise=1 td=1.2u
meas tran t_ready3 when v(ready)=0.6 rise=1 td=2.75u
if t_ready2 lt 0
  let faults = faults + 1
  let t_ready2 = 2.45u
end
if t_ready3 lt 0
  let faults = faults + 1
  let t_ready3 = 4.15u
end
let wake2 = t_ready2 - 1.2u
let wake3 = t_ready3 - 2.75u
let ready_us = ((wake2 gt wake3) * wake2 + (wake2 le wake3) * wake3) * 1e6

* pad drive while ready is low: an output gate on, or pad current over 0.5 ma
let pon = (v(vddio) - v(xdut.xdrv.pgb) gt 1) + (v(vddio) - v(xdut.xdrv.pg0) gt 1) + (v(vddio) - v(xdut.xdrv.pg1) gt 1) + (v(vddio) - v(xdut.xdrv.pg2) gt 1)
let non = (v(xdut.xdrv.ngb) gt 1) + (v(xdut.xdrv.ng0) gt 1) + (v(xdut.xdrv.ng1) gt 1) + (v(xdut.xdrv.ng2) gt 1)
let drive = pon + non + (abs(i(vpadm)) gt 0.5m)
let t2 = t_ready2 - 1n
let t3 = t_ready3 - 1n
meas tran drive_a max drive from=0 to=$&t2
meas tran drive_b max drive from=2.67u to=$&t3
let faults = faults + (drive_a gt 0) + (drive_b gt 0)

* strobes and stack bias while pd is high
* the core is simulated from its extraction, whose inner nets are flat (xndet_vs for xndet.vs)
meas tran stb_a max v(xdut.xcore.stb) from=0.36u to=0.6u
meas tran stb_b max v(xdut.xcore.stb) from=1.08u to=1.2u
meas tran stb_c max v(xdut.xcore.stb) from=2.68u to=2.75u
let faults = faults + (stb_a gt 0.3) + (stb_b gt 0.3) + (stb_c gt 0.3)
let vsum = v(xdut.xcore.xndet_vs) + v(xdut.xcore.xpdet_vs)
meas tran vs_a max vsum from=0.36u to=0.6u
meas tran vs_b max vsum from=1.15u to=1.2u
meas tran vs_c max vsum from=2.7u to=2.75u
let faults = faults + (vs_a gt 0.02) + (vs_b gt 0.02) + (vs_c gt 0.02)

* the last wake-up measures again
let t3 = t_ready3 - 10n
meas tran vsn_d max v(xdut.xcore.xndet_vs) from=2.8u to=$&t3
meas tran vsp_d max v(xdut.xcore.xpdet_vs) from=2.8u to=$&t3
let faults = faults + (vsn_d lt 0.3) + (vsp_d lt 0.3)

* codes held through pd high and settled before ready
let code = 32 * (v(nc2) gt 0.6) + 16 * (v(nc1) gt 0.6) + 8 * (v(nc0) gt 0.6) + 4 * (v(pc2) gt 0.6) + 2 * (v(pc1) gt 0.6) + (v(pc0) gt 0.6)
let t2 = t_ready2 + 5n
let t3 = t_ready3 + 5n
meas tran code_pd_b0 find code at=1.1u
meas tran code_pd_b1 find code at=1.19u
meas tran code_ready2 find code at=$&t2
meas tran code_pd_c0 find code at=2.67u
meas tran code_pd_c1 find code at=2.74u
meas tran code_ready3 find code at=$&t3
meas tran code_end find code at=4.69u
let faults = faults + (abs(code_pd_b0 - code_pd_b1) gt 0.5) + (abs(code_pd_c0 - code_pd_c1) gt 0.5)
let faults = faults + (abs(code_ready2 - code_pd_c0) gt 0.5) + (abs(code_ready3 - code_end) gt 0.5)

* pad follows dout after ready, at the ends of the high and low halves
let t_hi = -1
meas tran t_hi when v(xdut.dout_h)=1.0 rise=1 td=2.45u
let faults = faults + (t_hi lt 0)
let t_a = t_hi + 45n
let t_b = t_hi + 95n
meas tran v_hi find v(load) at=$&t_a
meas tran v_lo find v(load) at=$&t_b
let faults = faults + (v_hi lt 0.9 * vio) + (v_lo gt 0.1 * vio)

* edge rates at the 10 pf node, 20 to 80 percent
let v20 = 0.2 * vio
let v80 = 0.8 * vio
let t_f = t_hi + 40n
meas tran t_rise trig v(load) val=$&v20 rise=1 td=$&t_hi targ v(load) val=$&v80 rise=1 td=$&t_hi
meas tran t_fall trig v(load) val=$&v80 fall=1 td=$&t_f targ v(load) val=$&v20 fall=1 td=$&t_f
let rise_vns = 0.6 * vio / t_rise * 1e-9
let fall_vns = 0.6 * vio / t_fall * 1e-9

* accumulation nodes once the core is powered
meas tran accn_min min v(xdut.xcore.accn) from=0.36u to=4.7u
meas tran accp_min min v(xdut.xcore.accp) from=0.36u to=4.7u
meas tran accn_max max v(xdut.xcore.accn) from=0.36u to=4.7u
meas tran accp_max max v(xdut.xcore.accp) from=0.36u to=4.7u
let acc_min_v = (accn_min lt accp_min) * accn_min + (accn_min ge accp_min) * accp_min
let acc_max_v = (accn_max gt accp_max) * accn_max + (accn_max le accp_max) * accp_max

* counts of the full wake-up in shares: the strobe after share j decides about 2 ns after
* cnt rises plus (j + 1) half periods
let t_cnt = -1
let t_cmpn = -1
let t_cmpp = -1
meas tran t_cnt when v(xdut.cnt)=0.6 rise=1 td=1.2u
meas tran t_cmpn when v(xdut.cmpn)=0.6 rise=1 td=$&t_cnt
meas tran t_cmpp when v(xdut.cmpp)=0.6 rise=1 td=$&t_cnt
let count_n = floor((t_cmpn - t_cnt) / 25n) - 1
let count_p = floor((t_cmpp - t_cnt) / 25n) - 1

* no pad drive while OE is low after ready, with DOUT pulsed and before the receive source closes
meas tran drive_oe max drive from=3.81u to=3.95u
let faults = faults + (drive_oe gt 0)

* receiver, from the sentinels that a DIN which never switches leaves: thresholds and hysteresis
* negative, delays and their difference one second
let hdd = 0.5 * v(vdd)[length(v(vdd)) - 1]
let mio = 0.5 * vio
let rx_vt_up = -1
let rx_vt_down = -1
let rx_d_rise = 1
let rx_d_fall = 1
meas tran rx_vt_up find v(pad) when v(din)=$&hdd rise=1 td=3.96u
meas tran rx_vt_down find v(pad) when v(din)=$&hdd fall=1 td=4.25u
meas tran rx_d_rise trig v(pad) val=$&mio rise=1 td=4.59u targ v(din) val=$&hdd rise=1 td=4.59u
meas tran rx_d_fall trig v(pad) val=$&mio fall=1 td=4.64u targ v(din) val=$&hdd fall=1 td=4.64u
let rx_found = (rx_vt_up gt 0) * (rx_vt_down gt 0)
let rx_vt_rise_frac = rx_vt_up / vio
let rx_vt_fall_frac = rx_vt_down / vio
let rx_hyst_frac = rx_found * (rx_vt_rise_frac - rx_vt_fall_frac) - (1 - rx_found)
let rx_delay_rise_ns = rx_d_rise * 1e9
let rx_delay_fall_ns = rx_d_fall * 1e9
let rx_delay_ns = (rx_delay_rise_ns gt rx_delay_fall_ns) * rx_delay_rise_ns + (rx_delay_rise_ns le rx_delay_fall_ns) * rx_delay_fall_ns
let rx_missed = (rx_d_rise ge 1) + (rx_d_fall ge 1)
let rx_skew_ns = abs(rx_delay_rise_ns - rx_delay_fall_ns) + 1e9 * rx_missed

let ncode = floor(code_ready2 / 8)
let pcode = code_ready2 - 8 * ncode
print ncode pcode count_n count_p ready_us rise_vns fall_vns acc_min_v acc_max_v faults
print rx_vt_rise_frac rx_vt_fall_frac rx_hyst_frac rx_delay_rise_ns rx_delay_fall_ns rx_delay_ns rx_skew_ns
.endc
.end
