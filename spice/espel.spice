* espel top level: logic, core, level shifters, pre-driver, output stage and receiver
.subckt espel DOUT PD RESETB CLK VREFN VREFP PAD NCODE2 NCODE1 NCODE0 PCODE2 PCODE1 PCODE0 READY
+ OE IE DIN VDD VDDIO VSS

* logic, bound to its rtl or gate view by the testbench
xctrl CLK PD RESETB cmpn cmpp gclk_l det_en hold_l clr_l share_l cnt_l READY
+ NCODE2 NCODE1 NCODE0 PCODE2 PCODE1 PCODE0 VDD VSS espel_ctrl

* buffers on the core's controls
* det_en drives its level shifter (20 fF) and READY and the codes their level shifter and pin
* straight from the logic, because a buffer on each of those eight nets leaked 10 nA through
* power-down at ff, 105 C.
xbgclk gclk gclk_l VDD VSS sg13g2_buf_2 $ phase generator over the core's width
xbhold hold hold_l VDD VSS sg13g2_buf_2 $ four transmission gates in two detectors
xbclr clr clr_l VDD VSS sg13g2_buf_1 $ one minimum clear switch in each detector, across the core
xbshare share share_l VDD VSS sg13g2_buf_2 $ as xbhold
xbcnt cnt cnt_l VDD VSS sg13g2_buf_1 $ the input of the phase generator's enable latch, two minimum pass devices

xcore enb hold clr share gclk cnt VREFN VREFP cmpn cmpp VDD VDDIO VSS espel_core

* output enable: the pad is driven only while READY and OE are both high
xgoe drv_en READY OE VDD VSS sg13g2_and2_1  $ smallest and; switches once a wake-up and with OE

* level shifters
xlsdet det_en det_en_h enb VDD VDDIO VSS espel_ls
xlsdout DOUT dout_h doutb_h VDD VDDIO VSS espel_ls
xlsoe drv_en oe_h oeb_h VDD VDDIO VSS espel_ls
xlsn0 NCODE0 nc0_h nc0b_h VDD VDDIO VSS espel_ls
xlsn1 NCODE1 nc1_h nc1b_h VDD VDDIO VSS espel_ls
xlsn2 NCODE2 nc2_h nc2b_h VDD VDDIO VSS espel_ls
xlsp0 PCODE0 pc0_h pc0b_h VDD VDDIO VSS espel_ls
xlsp1 PCODE1 pc1_h pc1b_h VDD VDDIO VSS espel_ls
xlsp2 PCODE2 pc2_h pc2b_h VDD VDDIO VSS espel_ls

xdrv dout_h oe_h nc0_h nc1_h nc2_h pc0_h pc1_h pc2_h PAD VDDIO VSS espel_drv

* receiver, on the same VDDIO-side code bits, with its own enable level shifter inside
xrx PAD IE PD nc0_h nc1_h nc2_h pc0b_h pc1b_h pc2b_h DIN VDD VDDIO VSS espel_rx

* wiring estimates between cells; the gate and pad wires of the driver come with its extraction
cgclk gclk VSS 15f
chold hold VSS 15f
cclr clr VSS 10f
cshare share VSS 15f
ccnt cnt VSS 10f
cenb enb VSS 10f
ccmpn cmpn VSS 10f
ccmpp cmpp VSS 10f
cdout dout_h VSS 20f
coe oe_h VSS 20f
cdrven drv_en VSS 10f
* code bits from their level shifters to the receiver's enables, and the receiver's pad wire
cnc0 nc0_h VSS 20f
cnc1 nc1_h VSS 20f
cnc2 nc2_h VSS 20f
cpc0b pc0b_h VSS 20f
cpc1b pc1b_h VSS 20f
cpc2b pc2b_h VSS 20f
crxpad PAD VSS 30f
.ends espel
