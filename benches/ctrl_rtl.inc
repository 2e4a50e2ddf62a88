* espel_ctrl bound to its rtl under d_cosim with icarus
.subckt espel_ctrl clk pd resetb cmpn cmpp gclk det_en hold clr share cnt_en ready
+ ncode2 ncode1 ncode0 pcode2 pcode1 pcode0 VDD VSS
ain [clk pd resetb cmpn cmpp] [dclk dpd dresetb dcmpn dcmpp] ctrl_in
acosim [dclk dpd dresetb dcmpn dcmpp]
+ [dgclk ddet dhold dclr dshare dcnt dready dn2 dn1 dn0 dp2 dp1 dp0] ctrl_rtl
aout [dgclk ddet dhold dclr dshare dcnt dready dn2 dn1 dn0 dp2 dp1 dp0]
+ [gclk det_en hold clr share cnt_en ready ncode2 ncode1 ncode0 pcode2 pcode1 pcode0] ctrl_out
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80p t_fall=80p
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/espel_ctrl.vvp"]
.ends espel_ctrl
