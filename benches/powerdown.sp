espel power-down current: pd high from power-up and after a full wake-up, clk running, IE high, logic as its routed gates
.include $ROOT/build/flow/espel_ctrl.spice
.include $ROOT/spice/espel.spice
.param vref=0.55

vvddio vddio 0 pwl(0 0 0.2u {vddio})
vvdd vdd 0 pwl(0 0 0.3u 0 0.4u {vdd})
* RESETB stays low through the VDD ramp, as in the top bench; rising with VDD it stalled the step
* on the rstb and nc2 nets at ss, fs and ff once the receiver was added
vrstb rstb_s 0 pwl(0 0 0.45u 0 0.4502u {vdd} 0.5u {vdd} 0.5002u 0 0.6u 0 0.6002u {vdd})
rrstb rstb_s rstb 200
* pd high from power-up, low at 1.25 us for a full wake-up, high again at 2.45 us
vpd pd_s 0 pwl(0 0 0.3u 0 0.4u {vdd} 1.25u {vdd} 1.2502u 0 2.45u 0 2.4502u {vdd})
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

* 50 fF of pad and wiring on each input pin; with the 200 ohm alone the step stalled on the pd net
* in the wake-up at ss, -40 C
* RESETB has 100 fF, since with the receiver added the step stalled on the rstb net during the VDD
* ramp at ss, -40 C with 50 fF
cpd pd 0 50f
crstb rstb 0 100f
cclk clk 0 50f
cdout dout 0 50f
.option method=gear

* OE high, as a user leaves it, and IE high, so the receiver's cut-off is what keeps its stage dark
xdut dout pd rstb clk vrefn vrefp pad nc2 nc1 nc0 pc2 pc1 pc0 ready vdd vdd din vdd vddio 0 espel
cdin din 0 20f

* the pad held at half VDDIO by a source of its own, which ramps with VDDIO: a floating pad settles
* near 0.7 V, where a stage that fails to cut off hardly conducts, and a divider on VDDIO would add
* its own current to the figure
* 2 kohm settles the pad load within 0.1 us of the driver letting go after the wake-up. With
* 10 kohm the pad was still charging in the second window, partly through the output stage's
* junctions to VDDIO, and the VDDIO current read 40 nA low.
vpadhold padhold_s 0 pwl(0 0 0.2u {vddio/2})
rpadhold padhold_s pad 2k

vpadm pad padx 0
cpad padx 0 2p
rser padx load 20
cload load 0 10p
cready ready 0 5f

.control
set num_threads=1
save i(vvdd) i(vvddio) v(ready) v(pad) v(vddio)
tran 1n 3.1u

* five clock periods in each state, from 0.4 us after the reset pulse and 0.4 us after pd rises
meas tran ivdd_up avg i(vvdd) from=1.0u to=1.25u
meas tran ivddio_up avg i(vvddio) from=1.0u to=1.25u
meas tran t_ready when v(ready)=0.6 rise=1 td=1.25u
meas tran ivdd_woken avg i(vvdd) from=2.85u to=3.1u
meas tran ivddio_woken avg i(vvddio) from=2.85u to=3.1u
* the pad's level in both windows, as a share of VDDIO
meas tran pad_up avg v(pad) from=1.0u to=1.25u
meas tran pad_woken avg v(pad) from=2.85u to=3.1u
let pad_up_frac = pad_up / v(vddio)[length(v(vddio)) - 1]
let pad_woken_frac = pad_woken / v(vddio)[length(v(vddio)) - 1]
let wake_us = (t_ready - 1.25u) * 1e6
let up_ua = -(ivdd_up + ivddio_up) * 1e6
let woken_ua = -(ivdd_woken + ivddio_woken) * 1e6
let vdd_ua = -((up_ua ge woken_ua) * ivdd_up + (up_ua lt woken_ua) * ivdd_woken) * 1e6
let vddio_ua = -((up_ua ge woken_ua) * ivddio_up + (up_ua lt woken_ua) * ivddio_woken) * 1e6
let total_ua = vdd_ua + vddio_ua
print wake_us up_ua woken_ua vdd_ua vddio_ua total_ua pad_up_frac pad_woken_frac
.endc
.end
