espel receiver: thresholds on a slow triangle, delays on 1 ns steps, power-down current
* The pad comes from a 50 ohm source into the top bench's pad load and the disabled driver, whose
* drains add to the pad what they add in the macro. The codes reach espel_rx through their own
* level shifters, as in the macro.

.param ncode=2 pcode=3
.param nbit0={ncode-2*floor(ncode/2)} nbit1={floor(ncode/2)-2*floor(ncode/4)} nbit2={floor(ncode/4)}
.param pbit0={pcode-2*floor(pcode/2)} pbit1={floor(pcode/2)-2*floor(pcode/4)} pbit2={floor(pcode/4)}
.option method=gear reltol=1e-4 klu

* supplies ramp from zero, VDDIO first, since the latches in the level shifters and the input
* stage leave the operating point without a solution at some corners
vvdd vdd 0 pwl(0 0 20n 0 30n {vdd})
vvddio vddio 0 pwl(0 0 20n {vddio})
* the code level shifters are the macro's and not the receiver's, so their VDD has its own source
vvddls vddls 0 pwl(0 0 20n 0 30n {vdd})

* IE from the start; PD high after the steps, for the power-down current
vie ie_s 0 pwl(0 0 20n 0 30n {vdd})
vpd pd_s 0 pwl(0 0 850n 0 850.2n {vdd})
rie ie_s ie 500
rpd pd_s pd 500
* 50 fF of wiring on each VDD-side input; with the 500 ohm alone the step stalled on node ie
cie ie 0 50f
cpd pd 0 50f

* codes on VDD, through their level shifters
vn0 n0_s 0 pwl(0 0 20n 0 30n {nbit0*vdd})
vn1 n1_s 0 pwl(0 0 20n 0 30n {nbit1*vdd})
vn2 n2_s 0 pwl(0 0 20n 0 30n {nbit2*vdd})
vp0 p0_s 0 pwl(0 0 20n 0 30n {pbit0*vdd})
vp1 p1_s 0 pwl(0 0 20n 0 30n {pbit1*vdd})
vp2 p2_s 0 pwl(0 0 20n 0 30n {pbit2*vdd})
rn0 n0_s n0 500
rn1 n1_s n1 500
rn2 n2_s n2 500
rp0 p0_s p0 500
rp1 p1_s p1 500
rp2 p2_s p2 500
cn0 n0 0 50f
cn1 n1 0 50f
cn2 n2 0 50f
cp0 p0 0 50f
cp1 p1 0 50f
cp2 p2 0 50f
xlsn0 n0 nc0 nc0b vddls vddio 0 espel_ls
xlsn1 n1 nc1 nc1b vddls vddio 0 espel_ls
xlsn2 n2 nc2 nc2b vddls vddio 0 espel_ls
xlsp0 p0 pc0 pc0b vddls vddio 0 espel_ls
xlsp1 p1 pc1 pc1b vddls vddio 0 espel_ls
xlsp2 p2 pc2 pc2b vddls vddio 0 espel_ls

* the driver on the same codes, with DOUT and OE low
xlsd 0 dh dhb vddls vddio 0 espel_ls
xlsoe 0 oeh oehb vddls vddio 0 espel_ls
xdrv dh oeh nc0 nc1 nc2 pc0 pc1 pc2 pad vddio 0 espel_drv

* pad: 50 ohm source, a triangle of 300 ns each way, a 1 ns step up and down, then half VDDIO
* through power-down
vsrc src 0 pwl(0 0 100n 0 400n {vddio} 700n 0 750n 0 751n {vddio} 800n {vddio} 801n 0 850n 0 851n {vddio/2})
rsrc src pad 50
cpad pad 0 2p
rser pad load 20
cload load 0 10p

xdut pad ie pd nc0 nc1 nc2 pc0b pc1b pc2b din vdd vddio 0 espel_rx
cdin din 0 20f

.control
set num_threads=1
save v(pad) v(din) v(vdd) v(vddio) i(vvdd) i(vvddio)
tran 0.2n 1000n
let vio = v(vddio)[length(v(vddio)) - 1]
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let mid = 0.5 * vio

* thresholds: the pad when DIN crosses half VDD on the slow ramps
meas tran t_up when v(din)=$&half rise=1 td=100n
meas tran t_down when v(din)=$&half fall=1 td=400n
meas tran vt_up find v(pad) at=$&t_up
meas tran vt_down find v(pad) at=$&t_down
let vt_rise_frac = vt_up / vio
let vt_fall_frac = vt_down / vio
let hyst_frac = vt_rise_frac - vt_fall_frac

* delays: pad at half VDDIO to DIN at half VDD
meas tran delay_rise trig v(pad) val=$&mid rise=1 td=740n targ v(din) val=$&half rise=1 td=740n
meas tran delay_fall trig v(pad) val=$&mid fall=1 td=790n targ v(din) val=$&half fall=1 td=790n
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
let skew_ns = abs(delay_rise_ns - delay_fall_ns)
let delay_ns = (delay_rise_ns gt delay_fall_ns) * delay_rise_ns + (delay_rise_ns le delay_fall_ns) * delay_fall_ns

* power-down with IE high and the pad at half VDDIO
meas tran ivdd_pd avg i(vvdd) from=900n to=1000n
meas tran ivddio_pd avg i(vvddio) from=900n to=1000n
meas tran din_pd max v(din) from=900n to=1000n
let pd_vdd_na = -ivdd_pd * 1e9
let pd_vddio_na = -ivddio_pd * 1e9
print vt_rise_frac vt_fall_frac hyst_frac delay_rise_ns delay_fall_ns delay_ns skew_ns pd_vdd_na pd_vddio_na din_pd
.endc
.end
