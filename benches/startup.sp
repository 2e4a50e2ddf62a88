espel detectors: stack settling after enable, and the stack outputs
.include $ROOT/spice/espel_ls.spice
.param vref=0.55

* supplies ramp up first, since a cold latch at ss finds no operating point with both at full value
vvddio vddio 0 pwl(0 0 50n {vddio})
vvdd vdd 0 pwl(0 0 50n 0 100n {vdd})

* det_en through its level shifter, as in the macro
vden den_s 0 pwl(0 0 300n 0 300.2n {vdd})
rden den_s den 200
xls den den_h enb vdd vddio 0 espel_ls
cenb enb 0 10f

* controls as during settling: ca held, cd cleared, clock stopped
vhold hold_s 0 pwl(0 0 50n 0 100n {vdd})
rhold hold_s hold 200
vshare share_s 0 0
rshare share_s share 200
vgclk gclk_s 0 0
rgclk gclk_s gclk 200
vcnt cnt_s 0 0
rcnt cnt_s cnt 200
vvref vref_s 0 {vref}
rvref vref_s vref 1k
cvref vref 0 20p

xcore enb hold hold share gclk cnt vref vref cmpn cmpp vdd vddio 0 espel_core
ccmpn cmpn 0 5f
ccmpp cmpp 0 5f

.control
set num_threads=1
save v(den) v(vdd) v(xcore.xndet.vs) v(xcore.xpdet.vs) i(vvddio)
tran 0.05n 800n

meas tran t_en when v(den)=0.6 rise=1 td=200n
meas tran vs_n_v find v(xcore.xndet.vs) at=790n
meas tran vs_p_v find v(xcore.xpdet.vs) at=790n
let lo_n = 0.99 * vs_n_v
let hi_n = 1.01 * vs_n_v
let lo_p = 0.99 * vs_p_v
let hi_p = 1.01 * vs_p_v

* last time each output was outside 1 percent of its final value
let t_lo_n = 0
let t_hi_n = 0
let t_lo_p = 0
let t_hi_p = 0
meas tran t_lo_n when v(xcore.xndet.vs)=$&lo_n cross=last
meas tran t_hi_n when v(xcore.xndet.vs)=$&hi_n cross=last
meas tran t_lo_p when v(xcore.xpdet.vs)=$&lo_p cross=last
meas tran t_hi_p when v(xcore.xpdet.vs)=$&hi_p cross=last
let t_n = (t_lo_n gt t_hi_n) * t_lo_n + (t_lo_n le t_hi_n) * t_hi_n
let t_p = (t_lo_p gt t_hi_p) * t_lo_p + (t_lo_p le t_hi_p) * t_hi_p
let t_last = (t_n gt t_p) * t_n + (t_n le t_p) * t_p
let settle_ns = (t_last - t_en) * 1e9

* a stack that never came up has not settled
if (vs_n_v lt 0.3) or (vs_p_v lt 0.3)
  let settle_ns = 1000
end

* highest stack output against the sampling switch's limit
let vs_high = (vs_n_v gt vs_p_v) * vs_n_v + (vs_n_v le vs_p_v) * vs_p_v
let vs_margin_mv = (v(vdd)[length(v(vdd)) - 1] - 0.1 - vs_high) * 1000
meas tran istack avg i(vvddio) from=600n to=790n
let istack_ua = -istack * 1e6
print settle_ns vs_n_v vs_p_v vs_margin_mv istack_ua
.endc
.end
