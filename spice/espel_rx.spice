* espel_rx: the pad receiver. A Schmitt stage on VDDIO whose NMOS and PMOS come in units that the
* detected codes enable, an hv inverter on VDD that brings its level down, and the DIN buffer.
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
xmin Y PAD k VDDIO sg13_hv_pmos w={s*2u} l=0.45u ng=1 as={s*0.68p} ad={s*0.68p} ps={s*4u+0.68u} pd={s*4u+0.68u}  $ with the NMOS feedback units, puts the falling threshold at 0.4 VDDIO
xmfb X B k VDDIO sg13_hv_pmos w={s*1.08u} l=0.45u ng=1 as={s*0.3672p} ad={s*0.3672p} ps={s*2.16u+0.68u} pd={s*2.16u+0.68u}  $ full gate drive, like the output stage whose strength the codes measure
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
* NMOS to PMOS ratio now rises with them and pulls the rising threshold down at 105 C, where the
* stage alone puts it 0.04 VDDIO higher than at -40 C; the spread of the rising threshold over
* the 20 conditions fell from 0.097 to 0.087 VDDIO (doc/receiver.rst).
xpb x y PAD b enbh sp VDDIO espel_rx_punit s=4
xpf x y PAD b enbh sp VDDIO espel_rx_punit s=4
xp0 x y PAD b PC0B sp VDDIO espel_rx_punit s=1
xp1 x y PAD b PC1B sp VDDIO espel_rx_punit s=2
xp2 x y PAD b PC2B sp VDDIO espel_rx_punit s=4

* the stack's upper pair, which turns on once x or y has crossed
xmn2 a PAD x VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=9.36u pd=6.76u  $ not switched: four times a unit's input, so the units set the threshold
xmp2 a PAD y VDDIO sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=11.36u pd=8.76u  $ as xmn2, with the hv mobility ratio

* cut-off while the enable is low: no path through the stage, whatever the pad does, and a held
* high so that DIN is low
xmncut sn enh VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ carries all eleven NMOS units at most, drops under 50 mV
xmpcut sp enbh VDDIO VDDIO sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ as xmncut, for fifteen PMOS units
xmhold a enh VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, only holds a against leakage

* feedback inverter, which also drives the down-shift's own inverter
xmnb b a VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ drives the feedback gates, 30 fF; 1 um left 0.4 ns on b
xmpb b a VDDIO VDDIO sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ twice the n
xmna a2 b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gives the down-shift a full-swing edge; a itself ends its fall slowly
xmpa a2 b VDDIO VDDIO sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ twice the n

* down-shift to VDD, the arrangement of the kit's sg13g2_LevelDown, and the DIN buffer
xmnd c a2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ full VDDIO gate drive, so small
xmpd c a2 VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ pulls up with 1.08 V of gate drive at ss, -40 C: 0.3 ns to half VDD (doc/receiver.rst)
xbuf DIN c VDD VSS sg13g2_buf_1  $ smallest buffer; DIN drives a pin
.ends espel_rx
