* strongarm comparator with isolated inputs and an sr output latch
.subckt espel_comp INP INN CLK OUT VDD VSS

* input switches
* the gates float while the latch evaluates, so the channel charge of the input pair stays off INP
* (under 1 mV on 1.8 pF instead of about 16 mV). each gate node adds one 5 x 5 um cmim unit to INP
* while CLK is low.
xmpass_pn INP pass gate_p VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low end of 0.45-0.9 V
xmpass_pp INP pass_b gate_p VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles a 30 mV step within the low half at ss, -40 C
xmpass_nn INN pass gate_n VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as inp side
xmpass_np INN pass_b gate_n VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as inp side
xchold_p gate_p VSS cap_cmim w=5u l=5u $ one accumulator unit, limits the gate droop as the channel forms
xchold_n gate_n VSS cap_cmim w=5u l=5u $ as inp side

* strongarm latch
xmin_p drain_p gate_p tail VSS sg13_lv_nmos w=10u l=1u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 10 um2, 1.7 mV pair sigma
xmin_n drain_n gate_n tail VSS sg13_lv_nmos w=10u l=1u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ as inp side
xmtail tail eval VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ short for speed, narrow for leakage
xmln_p latch_p latch_n drain_p VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 um2, about 1.2 mV at the input
xmln_n latch_n latch_p drain_n VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as p side
xmlp_p latch_p latch_n VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 um2, matters most at ff, 105 C
xmlp_n latch_n latch_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as p side
xmprecharge_p latch_p eval VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge in 0.3 ns
xmprecharge_n latch_n eval VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge in 0.3 ns
xmprecharge_dp drain_p eval VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge in 0.3 ns
xmprecharge_dn drain_n eval VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge in 0.3 ns

* switch and evaluate timing
* the switches open before eval rises and close 0.8 to 1.7 ns after it falls, once the input pair
* has left inversion. closing earlier returns its charge to INP as a dip.
xmclk_n clk_b CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmclk_p clk_b CLK VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.2 um for hot leakage
xmdelay1_n delay1 clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmdelay1_p delay1 clk_b VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min, leakage
xmdelay2_n delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmdelay2_p delay2 delay1 VDD VDD sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow rise sets the close delay
xmdelay3_n clk_late delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmdelay3_p clk_late delay2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min, leakage
xmpass_on_na pass_on CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmpass_on_nb pass_on clk_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmpass_on_pa pass_on_x CLK VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xmpass_on_pb pass_on clk_late pass_on_x VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xmpass_b_n pass_b pass_on VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmpass_b_p pass_b pass_on VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two switch gates
xmpass_n pass pass_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmpass_p pass pass_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two switch gates
xmeval_na eval clk_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives tail and four precharge gates
xmeval_nb eval pass VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives tail and four precharge gates
xmeval_pa eval_x clk_b VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, 10 fF load
xmeval_pb eval pass eval_x VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, 10 fF load

* decision latch
* set and reset switch at a low threshold, so the common dip of both latch nodes does not reach
* the sr latch.
xmset_n set latch_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong pull-down, low threshold
xmset_p set latch_p VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, low threshold
xmreset_n reset latch_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as set
xmreset_p reset latch_n VDD VDD sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as set
* the q side pulls down harder, which breaks the tie when the supply ramps up.
xmq_na q reset VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.4 um, see above
xmq_nb q q_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.4 um, see above
xmq_pa q_x reset VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xmq_pb q q_b q_x VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xmq_b_na q_b set VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmq_b_nb q_b q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min
xmq_b_pa q_b_x set VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xmq_b_pb q_b q q_b_x VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xmout_n OUT q_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 8 fF load
xmout_p OUT q_b VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 8 fF load
.ends espel_comp
