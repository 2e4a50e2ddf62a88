# outside CI: the receiver's down-shift alone, at the corner where its hv PMOS has the least gate
# drive (ss, -40 C, VDD 1.08 V) and at both VDDIO ends

DOWNSHIFT_CONFIG := build/downshift/downshift.toml

.PHONY: downshift
downshift:
	@mkdir -p $(dir $(DOWNSHIFT_CONFIG))
	printf 'include = "signoff/espel.toml"\n\n[[bench]]\nname = "downshift"\ndeck = "benches/downshift.sp"\n' > $(DOWNSHIFT_CONFIG)
	signoff sim $(DOWNSHIFT_CONFIG) downshift --corner ss --at temp=-40 --at vddio=3.0,3.6 --out build/downshift/ss

# outside CI: the top bench at tt with IE held low, in a copy of the tree (tests/cases/receiver_off.patch)
.PHONY: rx-off
rx-off: build/espel_ctrl.vvp
	tclsh tests/receiver_off.tcl
