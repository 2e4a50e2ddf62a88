espel whole circuit: a wake-up cut short and a full one, waveforms for the datasheet
.include $ROOT/benches/ctrl_rtl.inc
.include $ROOT/spice/espel.spice

.param vref=0.55

* stimulus as in the top bench up to its first full wake-up, so the plot shows the wake-up
* that sign-off measures: reset released with pd high, a wake-up cut short during counting,
* then pd falls again at 1.2 us
vvddio vddio 0 pwl(0 0 0.2u {vddio})
vvdd vdd 0 pwl(0 0 0.25u 0 0.35u {vdd})
vrstb rstb_s 0 pwl(0 0 0.45u 0 0.4502u {vdd})
rrstb rstb_s rstb 200
vpd pd_s 0 pwl(0 0 0.25u 0 0.35u {vdd} 0.6u {vdd} 0.6002u 0 1.05u 0 1.0502u {vdd}
+ 1.2u {vdd} 1.2002u 0 3.1u 0 3.1002u {vdd} 3.2u {vdd} 3.2002u 0)
rpd pd_s pd 200
vclk clk_s 0 pulse(0 {vdd} 0.4u 200p 200p 24.8n 50n)
rclk clk_s clk 200
vdout dout_s 0 pwl(0 0 0.5u 0 0.5002u {vdd} 0.55u {vdd} 0.5502u 0 1.0u 0 1.0002u {vdd}
+ 1.03u {vdd} 1.0302u 0 2.95u 0 2.9502u {vdd} 3.0u {vdd} 3.0002u 0)
rdout dout_s dout 200

vrefn refn_s 0 {vref}
rrefn refn_s vrefn 1k
crefn vrefn 0 20p
vrefp refp_s 0 {vref}
rrefp refp_s vrefp 1k
crefp vrefp 0 20p

* OE tied high and IE low: this bench does not test reception
xdut dout pd rstb clk vrefn vrefp pad nc2 nc1 nc0 pc2 pc1 pc0 ready vdd 0 din vdd vddio 0 espel
cdin din 0 20f

vpadm pad padx 0
cpad padx 0 2p
rser padx load 20
cload load 0 10p

cnc2 nc2 0 5f
cnc1 nc1 0 5f
cnc0 nc0 0 5f
cpc2 pc2 0 5f
cpc1 pc1 0 5f
cpc0 pc0 0 5f
cready ready 0 5f

.control
set num_threads=1
save v(pd) v(ready) v(nc2) v(nc1) v(nc0) v(pc2) v(pc1) v(pc0) v(xdut.cnt) v(xdut.cmpn) v(xdut.cmpp)
+ v(xdut.xcore.stb) v(xdut.xcore.accn) v(xdut.xcore.accp) v(xdut.xcore.vthn) v(xdut.xcore.vthp)
tran 0.5n 2.0u

meas tran t_pd when v(pd)=0.6 fall=1 td=1.1u
meas tran t_ready when v(ready)=0.6 rise=1 td=1.2u
let ready_us = (t_ready - t_pd) * 1e6

* shares as in the top bench: the strobe after share j decides about 2 ns after cnt rises plus
* (j + 1) half periods
meas tran t_cnt when v(xdut.cnt)=0.6 rise=1 td=1.2u
meas tran t_cmpn when v(xdut.cmpn)=0.6 rise=1 td=$&t_cnt
meas tran t_cmpp when v(xdut.cmpp)=0.6 rise=1 td=$&t_cnt
let count_n = floor((t_cmpn - t_cnt) / 25n) - 1
let count_p = floor((t_cmpp - t_cnt) / 25n) - 1
let t_pd_us = t_pd * 1e6
let t_cmpn_us = t_cmpn * 1e6
let t_cmpp_us = t_cmpp * 1e6
let t_code = t_ready + 5n
let ncode_v = 4 * (v(nc2) gt 0.6) + 2 * (v(nc1) gt 0.6) + (v(nc0) gt 0.6)
let pcode_v = 4 * (v(pc2) gt 0.6) + 2 * (v(pc1) gt 0.6) + (v(pc0) gt 0.6)
meas tran ncode find ncode_v at=$&t_code
meas tran pcode find pcode_v at=$&t_code
print ncode pcode count_n count_p ready_us t_pd_us t_cmpn_us t_cmpp_us

* one sample every 0.5 ns keeps the file small; the strobes are 4 ns wide
linearize v(pd) v(ready) v(nc2) v(nc1) v(nc0) v(pc2) v(pc1) v(pc0) v(xdut.cmpn) v(xdut.cmpp)
+ v(xdut.xcore.accn) v(xdut.xcore.accp) v(xdut.xcore.vthn) v(xdut.xcore.vthp)
let ncode_w = 4 * (v(nc2) gt 0.6) + 2 * (v(nc1) gt 0.6) + (v(nc0) gt 0.6)
let pcode_w = 4 * (v(pc2) gt 0.6) + 2 * (v(pc1) gt 0.6) + (v(pc0) gt 0.6)
wrdata wake_wave.txt v(pd) v(ready) v(xdut.xcore.accn) v(xdut.xcore.accp) v(xdut.xcore.vthn)
+ v(xdut.xcore.vthp) v(xdut.cmpn) v(xdut.cmpp) ncode_w pcode_w
.endc
.end
