espel receiver down-shift alone: one sg13_hv inverter on VDD fed at VDDIO, then the DIN inverter
* The arrangement of the kit's sg13g2_LevelDown. Its input comes from the receiver's feedback
* inverter (xmnb, xmpb of espel_rx), so it sees the edges that it sees in the receiver. The run
* that matters is ss, -40 C, VDD 1.08 V, where the hv PMOS pulls up with 1.08 V of gate drive.

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* the stage output a with 1 ns edges, and the feedback inverter that makes b
vin a 0 pwl(0 {vddio} 5n {vddio} 6n 0 25n 0 26n {vddio})
xmnb b a 0 0 sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpb b a vddio vddio sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* the down-shift: hv inverter on VDD (xmnd, xmpd of espel_rx)
xmnd c b 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpd c b vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* the DIN inverter and a pin load
xdin din c vdd 0 sg13g2_inv_1
cdin din 0 20f

.control
set num_threads=1
save v(a) v(b) v(c) v(din) v(vdd) v(vddio)
tran 5p 40n
let ha = 0.5 * v(vddio)[0]
let hv = 0.5 * v(vdd)[0]
* b rises: c falls through the hv NMOS at full VDDIO gate drive, DIN rises
meas tran t_b_rise when v(b)=$&ha rise=1
meas tran t_c_fall when v(c)=$&hv fall=1
meas tran t_din_rise when v(din)=$&hv rise=1
* b falls: c rises through the hv PMOS on VDD, DIN falls
meas tran t_b_fall when v(b)=$&ha fall=1
meas tran t_c_rise when v(c)=$&hv rise=1
meas tran t_din_fall when v(din)=$&hv fall=1
let shift_fall_ns = (t_c_fall - t_b_rise) * 1e9
let shift_rise_ns = (t_c_rise - t_b_fall) * 1e9
let din_rise_ns = (t_din_rise - t_b_rise) * 1e9
let din_fall_ns = (t_din_fall - t_b_fall) * 1e9
meas tran c_low find v(c) at=24n
meas tran c_high find v(c) at=39n
print shift_rise_ns shift_fall_ns din_rise_ns din_fall_ns c_high c_low
.endc
.end
