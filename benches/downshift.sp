espel receiver down-shift alone: one sg13_hv inverter on VDD fed at VDDIO, then the DIN buffer
* The arrangement of the kit's sg13g2_LevelDown. Its input comes from an sg13_hv inverter on
* VDDIO sized as the receiver's output stage, so it sees the edges that it sees in espel_rx.
* The run that matters is ss, -40 C, VDD 1.08 V: the hv PMOS pulls up with 1.08 V of gate drive.

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* VDDIO-side source, 1 ns edges, and the hv inverter that makes the down-shift's input edges
* (xmna, xmpa of espel_rx)
vin in 0 pwl(0 0 5n 0 6n {vddio} 25n {vddio} 26n 0)
xmn0 a in 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp0 a in vddio vddio sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the down-shift: hv inverter on VDD (xmnd, xmpd of espel_rx)
xmn1 c a 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 c a vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* the DIN buffer and a pin load
xbuf din c vdd 0 sg13g2_buf_1
cdin din 0 20f

.control
set num_threads=1
save v(in) v(a) v(c) v(din) v(vdd) v(vddio)
tran 5p 40n
let ha = 0.5 * v(vddio)[0]
let hv = 0.5 * v(vdd)[0]
* a falls when in rises: c rises through the hv PMOS on VDD
meas tran t_a_fall when v(a)=$&ha fall=1
meas tran t_c_rise when v(c)=$&hv rise=1
meas tran t_din_rise when v(din)=$&hv rise=1
meas tran t_a_rise when v(a)=$&ha rise=1
meas tran t_c_fall when v(c)=$&hv fall=1
meas tran t_din_fall when v(din)=$&hv fall=1
let shift_rise_ns = (t_c_rise - t_a_fall) * 1e9
let shift_fall_ns = (t_c_fall - t_a_rise) * 1e9
let din_rise_ns = (t_din_rise - t_a_fall) * 1e9
let din_fall_ns = (t_din_fall - t_a_rise) * 1e9
meas tran c_high find v(c) at=24n
meas tran c_low find v(c) at=39n
print shift_rise_ns shift_fall_ns din_rise_ns din_fall_ns c_high c_low
.endc
.end
