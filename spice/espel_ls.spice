.subckt espel_ls IN OUT OUTB VDD VDDIO VSS

* input inverter
xmn0 inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, slows the falling edge to match the rising one
xmp0 inb IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, as xmn0

* pull-downs
xmn1 outl IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ beats xmp1 and xc1 with a 1.08 V gate at ss, -40 C
xmn2 OUT inb VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ beats xmp2 with a 1.08 V gate at ss, -40 C

* cross-coupled loads
xmp1 outl OUT VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ long and narrow so the pull-downs win
xmp2 OUT outl VDDIO VDDIO sg13_hv_pmos w=0.8u l=0.6u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ wider than xmp1, evens the rise and fall delays

* The latch is unbalanced so that OUT powers up low while VDD is still off. xc1 lifts outl
* with the VDDIO ramp, and xmn3 then holds OUT at VSS against leakage.
xc1 outl VDDIO cap_cmim w=3u l=3u  $ 14 fF, still wins with xmp2 at twice xmp1
xmn3 OUT outl VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, off while OUT is high

* OUTB from OUT, since outl carries xc1 and rises slowly
xmn4 OUTB OUT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, adds little to OUT
xmp4 OUTB OUT VDDIO VDDIO sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the n
.ends espel_ls
