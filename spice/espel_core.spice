* detector and comparator core
.subckt espel_core ENB HOLD CLR SHARE GCLK CNT VREFN VREFP CMPN CMPP VDD VDDIO VSS

xphase GCLK CNT ph1 ph1b ph2 ph2b stb VDD VSS espel_phase

xndet ENB HOLD CLR SHARE ph1 ph1b ph2 ph2b VREFN accn VDD VDDIO VSS espel_ndet
xpdet ENB HOLD CLR SHARE ph1 ph1b ph2 ph2b VREFP accp VDD VDDIO VSS espel_pdet

xcompn accn VREFN stb CMPN VDD VSS espel_comp
xcompp accp VREFP stb CMPP VDD VSS espel_comp

* phase and strobe routing to both detectors
cph1 ph1 VSS 10f
cph1b ph1b VSS 10f
cph2 ph2 VSS 10f
cph2b ph2b VSS 10f
cstb stb VSS 8f
caccn accn VSS 5f
caccp accp VSS 5f
.ends espel_core
