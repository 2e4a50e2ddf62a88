* nmos strength detector: diode stack, divider and switched-capacitor accumulator
.subckt espel_ndet ENB HOLD CLR SHARE PH1 PH1B PH2 PH2B PH1G PH1GB PH2G PH2GB VREF ACC VTH VDD VDDIO VSS

* stack
xmsw top ENB VDDIO VDDIO sg13_hv_pmos w=8u l=0.4u ng=2 as=1.36p ad=1.2p ps=10.68u pd=8.6u $ 30 mV drop at 90 uA, well under the diode's spread
xmd top top vx VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.26u pd=1.26u
+ $ output unit's length; 1.3 V overdrive so vx follows mobility as well as vth
xrtop vx vs VSS rppd w=0.5u l=15u b=0 $ one material, ratio holds at res wcs and bcs
xrbot vs VSS VSS rppd w=0.5u l=25u b=0 $ vs 0.61 to 0.96 V over every condition

* comparator threshold
* vth = 0.06 VDDIO + 0.64 VREF, 0.55 V at VDDIO 3.3 V. The count would otherwise weigh VDDIO five
* times more than process against the output stage's edge rate, so the threshold rises with VDDIO
* by as much of that as the sweep allows. One material keeps the weights at every resistor corner.
* Both supply legs switch off with the stack, so the VREF pin carries no current while PD is high.
xrvt1_1 top vt1_1 VSS rppd w=0.5u l=64u b=0 $ 167 kohm in five drawn pieces, 8 uA
xrvt1_2 vt1_1 vt1_2 VSS rppd w=0.5u l=64u b=0
xrvt1_3 vt1_2 vt1_3 VSS rppd w=0.5u l=64u b=0
xrvt1_4 vt1_3 vt1_4 VSS rppd w=0.5u l=64u b=0
xrvt1_5 vt1_4 vt1_5 VSS rppd w=0.5u l=64u b=0
xmvt1 vt1_5 en VTH VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 kohm on, 1 percent of the leg
xrvt2 VREF VTH VSS rppd w=0.5u l=30u b=0 $ 16 kohm, no current at 3.3 V
xrvt3 VTH vtg VSS rppd w=0.5u l=64u b=0 $ 33 kohm, 8 uA
xmvt3 vtg en VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 kohm on, 1.5 percent of the leg
xmenp en ENB VDDIO VDDIO sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one gate load
xmenn en ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one gate load
xcvt1 VTH VSS cap_cmim w=5u l=5u $ takes the comparator's kickback
xcvt2 VTH VSS cap_cmim w=5u l=5u $ takes the comparator's kickback

* control inverters
xmhp holdb HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ one gate load, 2:1 for equal edges
xmhn holdb HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum
xmsp shareb SHARE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ as xmhp
xmsn shareb SHARE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum

* two sampling capacitors in turn
* csa samples vs on PH1 and shares with ca on PH2G, csb samples on PH2 and shares on PH1G, so ca
* takes two shares a clock period and the count has twice the resolution in the same time.
xmsa1n csa PH1 vs VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the 2 um gate that sampled two units, for one unit
xmsa1p csa PH1B vs VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries most of it at 0.6 V
xmsa2n csa PH2G ACC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the sampling gate
xmsa2p csa PH2GB ACC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the sampling gate
xmsb1n csb PH2 vs VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as csa
xmsb1p csb PH2B vs VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as csa
xmsb2n csb PH1G ACC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as csa
xmsb2p csb PH1GB ACC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as csa

* hold ca at vref, ground cd, share ca with cd
xmhgn ACC HOLD VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ca to 0.1 mV within two cycles
xmhgp ACC holdb VREF VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmhgn
xmcl cd CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties cd within two cycles
xmshn cd SHARE ACC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ca and cd share within one cycle
xmshp cd shareb ACC VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmshn

* cmim units of 5 x 5 um: csa and csb 1 each, ca 32, cd 9, so each share is 1/33 and v0 = 32/41 of vref
xcsa csa VSS cap_cmim w=5u l=5u
xcsb csb VSS cap_cmim w=5u l=5u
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
.ends espel_ndet
