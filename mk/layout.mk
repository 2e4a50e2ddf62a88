# espel_comp drawn in batch Magic from the kit's generators, and its picture for doc/

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-png
layout: build/layout/espel_comp.gds

# Magic reports a failed script only in its log, so the target checks that log
build/layout/espel_comp.gds: layout/espel_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >$(@D)/magic.log 2>&1
	@! grep -q '^Error' $(@D)/magic.log && test -s $@ || { tail -20 $(@D)/magic.log; rm -f $@; exit 1; }

layout-png: doc/espel_comp_layout.png

doc/espel_comp_layout.png: build/layout/espel_comp.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ $(LAYER_PROPERTIES)
