* non-overlapping detector phases and the comparator strobe
.subckt espel_phase CLK EN PH1 PH1B PH2 PH2B PH1G PH1GB PH2G PH2GB STB VDD VSS

* phase pair
xmclk_n clk_b CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmclk_p clk_b CLK VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.2 um cuts hot leakage 4x
xmone_na one clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmone_nb one two_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmone_pa one_x clk_b VDD VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmone_pb one two_late one_x VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmtwo_nb two one_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtwo_nc two CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtwo_pb two_y one_late VDD VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmtwo_pc two CLK two_y VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series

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

* enable latches
* EN changes at the CLK rise, so a first latch open while CLK is high takes it and holds it
* through the low half (settled, which gates PH2G), and a second one, open only after one has
* fallen, passes it on for the next high half (enable, which gates PH1G). The first gated share is
* therefore always the PH2G one after the CLK rise that changed EN.
xmmpass_n EN CLK mstore VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmmpass_p EN clk_b mstore VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmsettled_b_n settled_b mstore VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmsettled_b_p settled_b mstore VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmsettled_n settled settled_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmsettled_p settled settled_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmmkeep_n mkeep settled_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmmkeep_p mkeep settled_b VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, EN overrides it
xmmhold_n mkeep clk_b mstore VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmmhold_p mkeep CLK mstore VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmopen_na open CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmopen_nb open one VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmopen_pa open_x CLK VDD VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmopen_pb open one open_x VDD sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xmopen_b_n open_b open VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmopen_b_p open_b open VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmpass_n settled open store VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmpass_p settled open_b store VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmenable_b_n enable_b store VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmenable_b_p enable_b store VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmenable_n enable enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmenable_p enable enable_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmkeep_n keep enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmkeep_p keep enable_b VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, settled overrides it
xmhold_n keep open_b store VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmhold_p keep open store VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min

* gated phases
* PH1 and PH2 sample vs on every clock, PH1G and PH2G carry the shares and run only while counting.
xmph1gb_na PH1GB one ph1g_x VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, two transmission gates
xmph1gb_nb ph1g_x enable VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, two transmission gates
xmph1gb_pa PH1GB one VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF
xmph1gb_pb PH1GB enable VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF
xmph1g_n PH1G PH1GB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two transmission gates, 10 fF
xmph1g_p PH1G PH1GB VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF
xmph2gb_na PH2GB two ph2g_x VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, two transmission gates
xmph2gb_nb ph2g_x settled VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, two transmission gates
xmph2gb_pa PH2GB two VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF
xmph2gb_pb PH2GB settled VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF
xmph2g_n PH2G PH2GB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two transmission gates, 10 fF
xmph2g_p PH2G PH2GB VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two transmission gates, 10 fF

* strobe after each share
* STB rises as soon as PH2G or PH1G falls, before the other phase starts, and stays high for the
* delay of an rc copy of that phase (5 ns at tt), so the comparator regenerates with its inputs isolated
* and tracks the accumulator again for the rest of the half period.
xmtail2a_n tail2_r PH2G VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtail2a_p tail2_r PH2G VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xrtail2 tail2_r tail2_c VSS rppd w=0.5u l=70u b=0 $ 36 kohm
xctail2 tail2_c VSS cap_cmim w=10u l=10u $ 150 fF, 5.4 ns time constant with 36 kohm
xmtail2b_n tail2 tail2_c VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtail2b_p tail2 tail2_c VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmtail1a_n tail1_r PH1G VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtail1a_p tail1_r PH1G VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xrtail1 tail1_r tail1_c VSS rppd w=0.5u l=70u b=0 $ 36 kohm
xctail1 tail1_c VSS cap_cmim w=10u l=10u $ 150 fF, 5.4 ns time constant with 36 kohm
xmtail1b_n tail1 tail1_c VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmtail1b_p tail1 tail1_c VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmafter2_na after2_b tail2 after2_x VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ two in series
xmafter2_nb after2_x PH2GB VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ two in series
xmafter2_pa after2_b tail2 VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmafter2_pb after2_b PH2GB VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmafter1_na after1_b tail1 after1_x VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ two in series
xmafter1_nb after1_x PH1GB VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ two in series
xmafter1_pa after1_b tail1 VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmafter1_pb after1_b PH1GB VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ min, leakage
xmstb_na STB after1_b stb_x VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two in series, two comparators and 10 fF wire
xmstb_nb stb_x after2_b VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two in series, two comparators and 10 fF wire
xmstb_pa STB after1_b VDD VDD sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two comparators and 10 fF wire
xmstb_pb STB after2_b VDD VDD sg13_lv_pmos w=1.6u l=0.2u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two comparators and 10 fF wire
.ends espel_phase
