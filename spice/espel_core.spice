* detector and comparator core
.subckt espel_core ENB HOLD CLR SHARE GCLK CNT VREFN VREFP CMPN CMPP VDD VDDIO VSS

xphase GCLK CNT ph1 ph1b ph2 ph2b ph1g ph1gb ph2g ph2gb stb VDD VSS espel_phase

xndet ENB HOLD CLR SHARE ph1 ph1b ph2 ph2b ph1g ph1gb ph2g ph2gb VREFN accn vthn VDD VDDIO VSS espel_ndet
xpdet ENB HOLD CLR SHARE ph1 ph1b ph2 ph2b ph1g ph1gb ph2g ph2gb VREFP accp vthp VDD VDDIO VSS espel_pdet

xcompn accn vthn stb CMPN VDD VSS espel_comp
xcompp accp vthp stb CMPP VDD VSS espel_comp
.ends espel_core
