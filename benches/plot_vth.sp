espel detectors at dc, threshold of every sg13_hv device shifted
.param vref=0.55

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}

* stacks on, accumulators held at vref, cd cleared, clock stopped
venb enb_s 0 0
renb enb_s enb 200
vhold hold_s 0 {vdd}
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

* The shift goes through the kit's own corner factors on vfbo (-0.89839 V nmos, -1.0717 V pmos),
* which the corner library sets to 1 at tt. Raising vfbo by a volt raises |vth| by a volt on both
* types, because psp keeps pmos parameters in nmos polarity. The core holds no other sg13_hv
* device than the detectors'.
foreach shift_mv -50 -40 -30 -20 -10 0 10 20 30 40 50
  let factor_n = 1 - ($shift_mv) / 898.39
  let factor_p = 1 - ($shift_mv) / 1071.7
  alterparam sg13g2_hv_nmos_vfbo = $&factor_n
  alterparam sg13g2_hv_pmos_vfbo = $&factor_p
  reset
  op
  let vs_n = v(xcore.xndet.vs)
  let vs_p = v(xcore.xpdet.vs)
  let vgs_n = v(xcore.xndet.top) - v(xcore.xndet.vx)
  let vsg_p = v(xcore.xpdet.top) - v(xcore.xpdet.vx)
  let vth_n = v(xcore.vthn)
  let vth_p = v(xcore.vthp)
  echo "shift $shift_mv $&vs_n $&vs_p $&vgs_n $&vsg_p $&vth_n $&vth_p"
end
.endc
.end
