* non-overlapping detector phases and the comparator strobe
.subckt espel_phase CLK EN PH1 PH1B PH2 PH2B STB VDD VSS

* phase pair
xmclk_n clk_b CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmclk_p clk_b CLK VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.2 um cuts hot leakage 4x
xmone_na one clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmone_nb one two_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmone_pa one_x clk_b VDD VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmone_pb one two_late one_x VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmtwo_na two enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtwo_nb two one_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtwo_nc two CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtwo_pa two_x enable_b VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series
xmtwo_pb two_y one_late two_x VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series
xmtwo_pc two CLK two_y VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series

* output drivers
xmph1b_n PH1B one VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two transmission gates, 10 fF
xmph1b_p PH1B one VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF
xmone_b_n one_b one VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmone_b_p one_b one VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmph1_n PH1 one_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two transmission gates, 10 fF
xmph1_p PH1 one_b VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF
xmph2b_n PH2B two VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two transmission gates, 10 fF
xmph2b_p PH2B two VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF
xmtwo_b_n two_b two VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtwo_b_p two_b two VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmph2_n PH2 two_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two transmission gates, 10 fF
xmph2_p PH2 two_b VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF

* non-overlap delays
* each phase comes back through an rc of about 1 ns, so the other phase starts 1.1 to 2.3 ns after
* this one has fully stopped. the feedback is taken from PH1 and PH2, whose inverters switch last.
xmdelay1a_n delay1_r PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmdelay1a_p delay1_r PH1 VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xrdelay1 delay1_r delay1_c VSS rppd w=0.5u l=70u b=0 $ 36 kohm, +170 ppm/K
xcdelay1 delay1_c VSS cap_cmim w=4u l=4u $ 25 fF
xmdelay1b_n one_late delay1_c VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmdelay1b_p one_late delay1_c VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmdelay2a_n delay2_r PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmdelay2a_p delay2_r PH2 VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xrdelay2 delay2_r delay2_c VSS rppd w=0.5u l=70u b=0 $ 36 kohm, +170 ppm/K
xcdelay2 delay2_c VSS cap_cmim w=4u l=4u $ 25 fF
xmdelay2b_n two_late delay2_c VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmdelay2b_p two_late delay2_c VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage

* enable latch
* it opens only after one has fallen, so enable never changes while STB can be high. it closes one
* gate after CLK rises, so EN must change at least 0.2 ns after that edge.
xmopen_na open CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmopen_nb open one VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmopen_pa open_x CLK VDD VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmopen_pb open one open_x VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmopen_b_n open_b open VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmopen_b_p open_b open VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmpass_n EN open store VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmpass_p EN open_b store VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmenable_b_n enable_b store VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmenable_b_p enable_b store VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmenable_n enable enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmenable_p enable enable_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmkeep_n keep enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmkeep_p keep enable_b VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, EN overrides it
xmhold_n keep open_b store VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmhold_p keep open store VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min

* strobe
xmstrobe_b_na strobe_b one strobe_x VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ two in series
xmstrobe_b_nb strobe_x enable VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ two in series
xmstrobe_b_pa strobe_b one VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmstrobe_b_pb strobe_b enable VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmstb_n STB strobe_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two comparators and 10 fF wire
xmstb_p STB strobe_b VDD VDD sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two comparators and 10 fF wire
.ends espel_phase
