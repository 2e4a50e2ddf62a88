espel whole circuit: power-up, reset, interrupted and full wake-ups, pad edges
.include $ROOT/benches/ctrl_rtl.inc
.include $ROOT/spice/espel.spice

.param vref=0.55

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
+ 1.03u {vdd} 1.0302u 0 2.5u 0 2.5002u {vdd} 2.55u {vdd} 2.5502u 0)
rdout dout_s dout 200

* references, board source with decoupling
vrefn refn_s 0 {vref}
rrefn refn_s vrefn 1k
crefn vrefn 0 20p
vrefp refp_s 0 {vref}
rrefp refp_s vrefp 1k
crefp vrefp 0 20p

xdut dout pd rstb clk vrefn vrefp pad nc2 nc1 nc0 pc2 pc1 pc0 ready vdd vddio 0 espel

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

.control
set num_threads=1
save v(load) v(ready) v(vddio) i(vpadm) v(nc2) v(nc1) v(nc0) v(pc2) v(pc1) v(pc0)
+ v(xdut.xcore.stb) v(xdut.xcore.accn) v(xdut.xcore.accp) v(xdut.dout_h)
+ v(xdut.xcore.xndet_vs) v(xdut.xcore.xpdet_vs) v(xdut.xdrv.pgb) v(xdut.xdrv.pg0) v(xdut.xdrv.pg1) v(xdut.xdrv.pg2)
+ v(xdut.xdrv.ngb) v(xdut.xdrv.ng0) v(xdut.xdrv.ng1) v(xdut.xdrv.ng2) v(xdut.cnt) v(xdut.cmpn) v(xdut.cmpp)
tran 0.5n 4.2u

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
meas tran code_end find code at=4.19u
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
meas tran accn_min min v(xdut.xcore.accn) from=0.36u to=4.2u
meas tran accp_min min v(xdut.xcore.accp) from=0.36u to=4.2u
meas tran accn_max max v(xdut.xcore.accn) from=0.36u to=4.2u
meas tran accp_max max v(xdut.xcore.accp) from=0.36u to=4.2u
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

let ncode = floor(code_ready2 / 8)
let pcode = code_ready2 - 8 * ncode
print ncode pcode count_n count_p ready_us rise_vns fall_vns acc_min_v acc_max_v faults
.endc
.end
