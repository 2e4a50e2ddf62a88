.subckt espel_drv D OE NC0 NC1 NC2 PC0 PC1 PC2 PAD VDDIO VSS

* each pre-driver leg sits beside the output group that it drives
xpredrv D OE NC0 NC1 NC2 PC0 PC1 PC2 pgb pg0 pg1 pg2 ngb ng0 ng1 ng2 VDDIO VSS espel_predrv
xout pgb pg0 pg1 pg2 ngb ng0 ng1 ng2 PAD VDDIO VSS espel_out
.ends espel_drv
