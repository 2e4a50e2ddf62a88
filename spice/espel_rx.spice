* espel_rx: the pad receiver. A Schmitt stage on VDDIO whose NMOS and PMOS come in units that the
* detected codes enable, an hv inverter on VDD that brings its level down, and the DIN driver.
*
* The rising threshold is where the input NMOS (xmin of the NMOS units, then xmn2) overcomes the
* PMOS feedback units that hold x at VDDIO; the falling one is where the input PMOS overcomes the
* NMOS feedback units that hold y at VSS. Both are ratios of NMOS units to PMOS units, so a weak
* NMOS, which raises Ncode, gets more input units and a lower rising threshold, and a weak PMOS,
* which raises Pcode, gets more input units and a higher falling threshold.

* one NMOS unit: input device to x and feedback device to y, sharing their enable
.subckt espel_rx_nunit X Y PAD B EN SN VSS s=1
xmin X PAD k VSS sg13_hv_nmos w={s*1.5u} l=0.45u ng=1 as={s*0.51p} ad={s*0.51p} ps={s*3u+0.68u} pd={s*3u+0.68u}  $ with the PMOS feedback units, puts the rising threshold at 0.6 VDDIO
xmfb Y B k VSS sg13_hv_nmos w={s*0.3u} l=3.2u ng=1 as={s*0.102p} ad={s*0.102p} ps={s*0.6u+0.68u} pd={s*0.6u+0.68u}  $ long and weak: at full gate drive it sets the falling threshold at 0.4 VDDIO against xmin of the PMOS units
xmen k EN SN VSS sg13_hv_nmos w={s*2u} l=0.45u ng=1 as={s*0.68p} ad={s*0.68p} ps={s*4u+0.68u} pd={s*4u+0.68u}  $ wider than xmin, drops little at the threshold
.ends espel_rx_nunit

* one PMOS unit: input device to y and feedback device to x, sharing their enable
.subckt espel_rx_punit X Y PAD B ENB SP VDDIO s=1
xmin Y PAD k VDDIO sg13_hv_pmos w={s*1.6u} l=0.45u ng=1 as={s*0.544p} ad={s*0.544p} ps={s*3.2u+0.68u} pd={s*3.2u+0.68u}  $ with the NMOS feedback units, puts the falling threshold at 0.4 VDDIO
xmfb X B k VDDIO sg13_hv_pmos w={s*0.8u} l=0.45u ng=1 as={s*0.272p} ad={s*0.272p} ps={s*1.6u+0.68u} pd={s*1.6u+0.68u}  $ full gate drive, like the output stage whose strength the codes measure
xmen k ENB SP VDDIO sg13_hv_pmos w={s*2.5u} l=0.45u ng=1 as={s*0.85p} ad={s*0.85p} ps={s*5u+0.68u} pd={s*5u+0.68u}  $ wider than xmin, drops little at the threshold
.ends espel_rx_punit

.subckt espel_rx PAD IE PD NC0 NC1 NC2 PC0B PC1B PC2B DIN VDD VDDIO VSS

* receive enable, IE and not PD, carried to VDDIO by the tenth level shifter
xen en PD IE VDD VSS sg13g2_nor2b_1  $ smallest gate with an inverted input; leaks under 1 nA at ff, 105 C
xlsen en enh enbh VDD VDDIO VSS espel_ls

* NMOS units: four base units, then binary segments on the VDDIO-side Ncode bits
xnb x y PAD b enh sn VSS espel_rx_nunit s=4
xn0 x y PAD b NC0 sn VSS espel_rx_nunit s=1
xn1 x y PAD b NC1 sn VSS espel_rx_nunit s=2
xn2 x y PAD b NC2 sn VSS espel_rx_nunit s=4

* PMOS units: four base units, four fixed units, then binary segments on the inverted Pcode bits
* The fixed units dilute the codes on the PMOS side. Both codes rise with temperature, so the
* ratio of enabled NMOS to PMOS units rises with them and pulls the rising threshold down at
* 105 C, where the stage alone puts it 0.04 VDDIO higher than at -40 C (doc/receiver.rst).
xpb x y PAD b enbh sp VDDIO espel_rx_punit s=4
xpf x y PAD b enbh sp VDDIO espel_rx_punit s=4
xp0 x y PAD b PC0B sp VDDIO espel_rx_punit s=1
xp1 x y PAD b PC1B sp VDDIO espel_rx_punit s=2
xp2 x y PAD b PC2B sp VDDIO espel_rx_punit s=4

* the stack's upper pair, which turns on once x or y has crossed
xmn2 a PAD x VSS sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ not switched; wide, so the units set the threshold and a falls within 0.2 ns of x
xmp2 a PAD y VDDIO sg13_hv_pmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmn2; 8 um left the falling delay at 1.44 ns at ss, 105 C

* cut-off while the enable is low: no path through the stage, whatever the pad does, and a held
* high so that DIN is low
xmncut sn enh VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ carries all eleven NMOS units at most, drops under 50 mV
xmpcut sp enbh VDDIO VDDIO sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ at 16 um sp sagged 0.23 V while the stage switched
xmhold a enh VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, only holds a against leakage

* feedback inverter, which also drives the down-shift
xmnb b a VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ drives the feedback gates and the down-shift; 1 um left 0.4 ns on b
xmpb b a VDDIO VDDIO sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ twice the n

* wiring estimates until the cell is drawn
* They also keep the integrator off the stage's regenerative edge, where the top bench stalled at
* ff, 105 C, 3.6 V without them.
cwx x VSS 5f
cwy y VSS 5f
cwa a VSS 5f
cwb b VSS 5f
cwc c VSS 3f

* down-shift to VDD, the arrangement of the kit's sg13g2_LevelDown, then the DIN driver
* It takes b, whose edges are sharp, and not a, which ends its fall slowly. The slow edge of the
* down-shift, its PMOS pull-up, then falls on the pad's falling edge.
xmnd c b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum: full VDDIO gate drive, and a slower rising edge evens the two delays
xmpd c b VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ pulls up with only VDD of gate drive (doc/receiver.rst)
xdin DIN c VDD VSS sg13g2_inv_1  $ smallest inverter, since c is the pad's inverse
.ends espel_rx
