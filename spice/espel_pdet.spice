* pmos strength detector: diode stack, divider and switched-capacitor accumulator
.subckt espel_pdet ENB HOLD CLR SHARE PH1 PH1B PH2 PH2B VREF ACC VDD VDDIO VSS

* stack
xmsw top ENB VDDIO VDDIO sg13_hv_pmos w=8u l=0.4u ng=2 as=1.36p ad=1.2p ps=10.68u pd=8.6u $ 30 mV drop at 90 uA, well under the diode's spread
xmd vx vx top top sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.86u pd=1.86u
+ $ output unit's length, well on source; 1.3 V overdrive so vx follows mobility as well as vth
xrtop vx vs VSS rppd w=0.5u l=14u b=0 $ one material, ratio holds at res wcs and bcs
xrbot vs VSS VSS rppd w=0.5u l=26u b=0 $ vs 0.61 to 0.96 V over every condition

* wiring
cvx vx VSS 8f
cvs vs VSS 8f
ccs cs VSS 4f
cacc ACC VSS 15f
ccd cd VSS 8f

* control inverters
xmhp holdb HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ one gate load, 2:1 for equal edges
xmhn holdb HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum
xmsp shareb SHARE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ as xmhp
xmsn shareb SHARE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum

* sample vs on ph1, share with ca on ph2
xms1n cs PH1 vs VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ settles cs within ph1 at ss, -40 C, 1.08 V
xms1p cs PH1B vs VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries most of it at 0.6 V
xms2n cs PH2 ACC VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the sampling gate
xms2p cs PH2B ACC VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the sampling gate

* hold ca at vref, ground cd, share ca with cd
xmhgn ACC HOLD VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ca to 0.1 mV within two cycles
xmhgp ACC holdb VREF VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmhgn
xmcl cd CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties cd within two cycles
xmshn cd SHARE ACC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ca and cd share within one cycle
xmshp cd shareb ACC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmshn

* cmim units of 5 x 5 um: cs 2, ca 32, cd 9, so v0 = 32/41 of vref
xcs1 cs VSS cap_cmim w=5u l=5u
xcs2 cs VSS cap_cmim w=5u l=5u
xca1 ACC VSS cap_cmim w=5u l=5u
xca2 ACC VSS cap_cmim w=5u l=5u
xca3 ACC VSS cap_cmim w=5u l=5u
xca4 ACC VSS cap_cmim w=5u l=5u
xca5 ACC VSS cap_cmim w=5u l=5u
xca6 ACC VSS cap_cmim w=5u l=5u
xca7 ACC VSS cap_cmim w=5u l=5u
xca8 ACC VSS cap_cmim w=5u l=5u
xca9 ACC VSS cap_cmim w=5u l=5u
xca10 ACC VSS cap_cmim w=5u l=5u
xca11 ACC VSS cap_cmim w=5u l=5u
xca12 ACC VSS cap_cmim w=5u l=5u
xca13 ACC VSS cap_cmim w=5u l=5u
xca14 ACC VSS cap_cmim w=5u l=5u
xca15 ACC VSS cap_cmim w=5u l=5u
xca16 ACC VSS cap_cmim w=5u l=5u
xca17 ACC VSS cap_cmim w=5u l=5u
xca18 ACC VSS cap_cmim w=5u l=5u
xca19 ACC VSS cap_cmim w=5u l=5u
xca20 ACC VSS cap_cmim w=5u l=5u
xca21 ACC VSS cap_cmim w=5u l=5u
xca22 ACC VSS cap_cmim w=5u l=5u
xca23 ACC VSS cap_cmim w=5u l=5u
xca24 ACC VSS cap_cmim w=5u l=5u
xca25 ACC VSS cap_cmim w=5u l=5u
xca26 ACC VSS cap_cmim w=5u l=5u
xca27 ACC VSS cap_cmim w=5u l=5u
xca28 ACC VSS cap_cmim w=5u l=5u
xca29 ACC VSS cap_cmim w=5u l=5u
xca30 ACC VSS cap_cmim w=5u l=5u
xca31 ACC VSS cap_cmim w=5u l=5u
xca32 ACC VSS cap_cmim w=5u l=5u
xcd1 cd VSS cap_cmim w=5u l=5u
xcd2 cd VSS cap_cmim w=5u l=5u
xcd3 cd VSS cap_cmim w=5u l=5u
xcd4 cd VSS cap_cmim w=5u l=5u
xcd5 cd VSS cap_cmim w=5u l=5u
xcd6 cd VSS cap_cmim w=5u l=5u
xcd7 cd VSS cap_cmim w=5u l=5u
xcd8 cd VSS cap_cmim w=5u l=5u
xcd9 cd VSS cap_cmim w=5u l=5u
.ends espel_pdet
