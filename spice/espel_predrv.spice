.subckt espel_predrv_leg DP DN ENP ENN PG NG VDDIO VSS s=1

* PG, low only while NG is low
xmn1 pnand nglow pstack1 VSS sg13_hv_nmos w={s*3u} l=0.45u ng=1 as={s*1.02p} ad={s*1.02p} ps={s*6u+0.68u} pd={s*6u+0.68u}  $ three in series, s=1 drives pbuf
xmn2 pstack1 DP pstack2 VSS sg13_hv_nmos w={s*3u} l=0.45u ng=1 as={s*1.02p} ad={s*1.02p} ps={s*6u+0.68u} pd={s*6u+0.68u}  $ as xmn1
xmn3 pstack2 ENP VSS VSS sg13_hv_nmos w={s*3u} l=0.45u ng=1 as={s*1.02p} ad={s*1.02p} ps={s*6u+0.68u} pd={s*6u+0.68u}  $ as xmn1
xmp1 pnand nglow VDDIO VDDIO sg13_hv_pmos w={s*1.5u} l=0.4u ng=1 as={s*0.51p} ad={s*0.51p} ps={s*3u+0.68u} pd={s*3u+0.68u}  $ half of the series n, as in an inverter
xmp2 pnand DP VDDIO VDDIO sg13_hv_pmos w={s*1.5u} l=0.4u ng=1 as={s*0.51p} ad={s*0.51p} ps={s*3u+0.68u} pd={s*3u+0.68u}  $ as xmp1
xmp3 pnand ENP VDDIO VDDIO sg13_hv_pmos w={s*1.5u} l=0.4u ng=1 as={s*0.51p} ad={s*0.51p} ps={s*3u+0.68u} pd={s*3u+0.68u}  $ as xmp1
xmn4 pbuf pnand VSS VSS sg13_hv_nmos w={s*2u} l=0.45u ng=1 as={s*0.68p} ad={s*0.68p} ps={s*4u+0.68u} pd={s*4u+0.68u}  $ fan-out of 3 into the PG driver
xmp4 pbuf pnand VDDIO VDDIO sg13_hv_pmos w={s*4u} l=0.4u ng=1 as={s*1.36p} ad={s*1.36p} ps={s*8u+0.68u} pd={s*8u+0.68u}  $ twice the n for the hv mobility ratio
xmn5 PG pbuf VSS VSS sg13_hv_nmos w={s*6u} l=0.45u ng=2 as={s*2.04p} ad={s*1.14p} ps={s*12u+1.36u} pd={s*6u+0.76u}  $ PG edge at most 0.35 ns with four units at s=1
xmp5 PG pbuf VDDIO VDDIO sg13_hv_pmos w={s*12u} l=0.4u ng=2 as={s*4.08p} ad={s*2.28p} ps={s*24u+1.36u} pd={s*12u+0.76u}  $ as xmn5

* NG, high only while PG is high
xmn6 nnand pghigh nstack1 VSS sg13_hv_nmos w={s*3u} l=0.45u ng=1 as={s*1.02p} ad={s*1.02p} ps={s*6u+0.68u} pd={s*6u+0.68u}  $ three in series, s=1 drives the NG driver
xmn7 nstack1 DN nstack2 VSS sg13_hv_nmos w={s*3u} l=0.45u ng=1 as={s*1.02p} ad={s*1.02p} ps={s*6u+0.68u} pd={s*6u+0.68u}  $ as xmn6
xmn8 nstack2 ENN VSS VSS sg13_hv_nmos w={s*3u} l=0.45u ng=1 as={s*1.02p} ad={s*1.02p} ps={s*6u+0.68u} pd={s*6u+0.68u}  $ as xmn6
xmp6 nnand pghigh VDDIO VDDIO sg13_hv_pmos w={s*1.5u} l=0.4u ng=1 as={s*0.51p} ad={s*0.51p} ps={s*3u+0.68u} pd={s*3u+0.68u}  $ half of the series n, as in an inverter
xmp7 nnand DN VDDIO VDDIO sg13_hv_pmos w={s*1.5u} l=0.4u ng=1 as={s*0.51p} ad={s*0.51p} ps={s*3u+0.68u} pd={s*3u+0.68u}  $ as xmp6
xmp8 nnand ENN VDDIO VDDIO sg13_hv_pmos w={s*1.5u} l=0.4u ng=1 as={s*0.51p} ad={s*0.51p} ps={s*3u+0.68u} pd={s*3u+0.68u}  $ as xmp6
xmn9 NG nnand VSS VSS sg13_hv_nmos w={s*3u} l=0.45u ng=2 as={s*1.02p} ad={s*0.57p} ps={s*6u+1.36u} pd={s*3u+0.76u}  $ NG edge at most 0.4 ns with four units at s=1
xmp9 NG nnand VDDIO VDDIO sg13_hv_pmos w={s*6u} l=0.4u ng=2 as={s*2.04p} ad={s*1.14p} ps={s*12u+1.36u} pd={s*6u+0.76u}  $ as xmn9

* gate sensing
xmn10 nglow NG VSS VSS sg13_hv_nmos w={s*1.2u} l=0.45u ng=1 as={s*0.408p} ad={s*0.408p} ps={s*2.4u+0.68u} pd={s*2.4u+0.68u}  $ 0.3u at s=0.25, low threshold
xmp10 nglow NG VDDIO VDDIO sg13_hv_pmos w={s*1.2u} l=0.4u ng=1 as={s*0.408p} ad={s*0.408p} ps={s*2.4u+0.68u} pd={s*2.4u+0.68u}  $ as xmn10
xmn11 pglow PG VSS VSS sg13_hv_nmos w={s*1.2u} l=0.45u ng=1 as={s*0.408p} ad={s*0.408p} ps={s*2.4u+0.68u} pd={s*2.4u+0.68u}  $ 0.3u at s=0.25
xmp11 pglow PG VDDIO VDDIO sg13_hv_pmos w={s*4u} l=0.4u ng=1 as={s*1.36p} ad={s*1.36p} ps={s*8u+0.68u} pd={s*8u+0.68u}  $ strong, trips only near VDDIO
xmn12 pghigh pglow VSS VSS sg13_hv_nmos w={s*1.2u} l=0.45u ng=1 as={s*0.408p} ad={s*0.408p} ps={s*2.4u+0.68u} pd={s*2.4u+0.68u}  $ 0.3u at s=0.25
xmp12 pghigh pglow VDDIO VDDIO sg13_hv_pmos w={s*2.4u} l=0.4u ng=1 as={s*0.816p} ad={s*0.816p} ps={s*4.8u+0.68u} pd={s*4.8u+0.68u}  $ twice the n
.ends espel_predrv_leg

.subckt espel_predrv D OE NC0 NC1 NC2 PC0 PC1 PC2 PGB PG0 PG1 PG2 NGB NG0 NG1 NG2 VDDIO VSS

* data buffers
xmn1 datab D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, loads the level shifter lightly
xmp1 datab D VDDIO VDDIO sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the n
xmn2 datap datab VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ drives the four p legs and xmn3
xmp2 datap datab VDDIO VDDIO sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ twice the n
xmn3 datan datap VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ drives the four n legs
xmp3 datan datap VDDIO VDDIO sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ twice the n

* enables, static while data runs
xmn4 oeb OE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, static
xmp4 oeb OE VDDIO VDDIO sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the n
xmn5 enable oeb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the base leg and six gates
xmp5 enable oeb VDDIO VDDIO sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the n
xmn6 enpb0 enable enps0 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn7 enps0 PC0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp6 enpb0 enable VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp7 enpb0 PC0 VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn8 enp0 enpb0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp8 enp0 enpb0 VDDIO VDDIO sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the n
xmn9 enpb1 enable enps1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn10 enps1 PC1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp9 enpb1 enable VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp10 enpb1 PC1 VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn11 enp1 enpb1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp11 enp1 enpb1 VDDIO VDDIO sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the n
xmn12 enpb2 enable enps2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn13 enps2 PC2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp12 enpb2 enable VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp13 enpb2 PC2 VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn14 enp2 enpb2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp14 enp2 enpb2 VDDIO VDDIO sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the n
xmn15 ennb0 enable enns0 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn16 enns0 NC0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp15 ennb0 enable VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp16 ennb0 NC0 VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn17 enn0 ennb0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp17 enn0 ennb0 VDDIO VDDIO sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the n
xmn18 ennb1 enable enns1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn19 enns1 NC1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp18 ennb1 enable VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp19 ennb1 NC1 VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn20 enn1 ennb1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp20 enn1 ennb1 VDDIO VDDIO sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the n
xmn21 ennb2 enable enns2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn22 enns2 NC2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp21 ennb2 enable VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp22 ennb2 NC2 VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmn23 enn2 ennb2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ small, static
xmp23 enn2 ennb2 VDDIO VDDIO sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the n

* one leg a group, scaled by its units over four
xlegb datap datan enable enable PGB NGB VDDIO VSS espel_predrv_leg s=1
xleg0 datap datan enp0 enn0 PG0 NG0 VDDIO VSS espel_predrv_leg s=0.25
xleg1 datap datan enp1 enn1 PG1 NG1 VDDIO VSS espel_predrv_leg s=0.5
xleg2 datap datan enp2 enn2 PG2 NG2 VDDIO VSS espel_predrv_leg s=1
.ends espel_predrv
