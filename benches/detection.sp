espel detection current: one wake-up, logic as its routed gates, pad not switching
.include $ROOT/build/flow/espel_ctrl.spice
.include $ROOT/spice/espel.spice
.param vref=0.55

vvddio vddio 0 pwl(0 0 0.2u {vddio})
vvdd vdd 0 pwl(0 0 0.3u 0 0.4u {vdd})
vrstb rstb_s 0 pwl(0 0 0.3u 0 0.4u {vdd} 0.5u {vdd} 0.5002u 0 0.6u 0 0.6002u {vdd})
rrstb rstb_s rstb 200
vpd pd_s 0 pwl(0 0 0.3u 0 0.4u {vdd} 1.0u {vdd} 1.0002u 0)
rpd pd_s pd 200
vclk clk_s 0 pulse(0 {vdd} 0.45u 200p 200p 24.8n 50n)
rclk clk_s clk 200
vdout dout_s 0 0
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
cready ready 0 5f

* gear, because trapezoidal steps ring on the 200 ohm input nets at the first shares and stop the run
.option method=gear

.control
set num_threads=1
save i(vvdd) i(vvddio) v(ready) v(pd)
* READY rises about 0.75 us after PD falls at tt; the run stops 0.65 us after that
tran 1n 2.4u
meas tran t_pd when v(pd)=0.6 fall=1 td=0.9u
meas tran t_ready when v(ready)=0.6 rise=1 td=1.0u
meas tran ivdd avg i(vvdd) from=$&t_pd to=$&t_ready
meas tran ivddio avg i(vvddio) from=$&t_pd to=$&t_ready
let vdd_ua = -ivdd * 1e6
let vddio_ua = -ivddio * 1e6
let total_ua = vdd_ua + vddio_ua
let ready_us = (t_ready - t_pd) * 1e6
print vdd_ua vddio_ua total_ua ready_us
.endc
.end
