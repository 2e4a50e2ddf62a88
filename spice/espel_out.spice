.subckt espel_out PGB PG0 PG1 PG2 NGB NG0 NG1 NG2 PAD VDDIO VSS

* base
xmpb1 PAD PGB VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ unit, 11 at ss, 105 C, 3.0 V and 4 at ff, -40 C, 3.6 V both land near 1.5 V/ns
xmnb1 PAD NGB VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ unit, matches the p unit's edge at tt; junctions of three contact columns a side, for the 6 mA code-0 peak
xmpb2 PAD PGB VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmnb2 PAD NGB VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1
xmpb3 PAD PGB VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmnb3 PAD NGB VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1
xmpb4 PAD PGB VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmnb4 PAD NGB VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1

* bit 0
xmp01 PAD PG0 VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmn01 PAD NG0 VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1

* bit 1
xmp11 PAD PG1 VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmn11 PAD NG1 VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1
xmp12 PAD PG1 VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmn12 PAD NG1 VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1

* bit 2
xmp21 PAD PG2 VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmn21 PAD NG2 VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1
xmp22 PAD PG2 VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmn22 PAD NG2 VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1
xmp23 PAD PG2 VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmn23 PAD NG2 VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1
xmp24 PAD PG2 VDDIO VDDIO sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ as xmpb1
xmn24 PAD NG2 VSS VSS sg13_hv_nmos w=6.2u l=0.45u ng=2 as=6.324p ad=3.286p ps=16.48u pd=8.32u  $ as xmnb1
.ends espel_out
