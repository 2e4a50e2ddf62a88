# espel_core and its comparator drawn in batch Magic from the kit's generators, and their pictures for doc/

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-png
layout: build/layout/espel_core.gds build/layout/espel_comp.gds

# Magic reports a failed script only in its log, so the target checks that log;
# the one run writes both cells
build/layout/espel_core.gds: layout/espel_core.tcl
	@mkdir -p $(@D)
	rm -f $@ $(@D)/espel_comp.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >$(@D)/magic.log 2>&1
	@! grep -q '^Error' $(@D)/magic.log && test -s $@ && test -s $(@D)/espel_comp.gds || { tail -20 $(@D)/magic.log; rm -f $@; exit 1; }

build/layout/espel_comp.gds: build/layout/espel_core.gds ;

layout-png: doc/espel_comp_layout.png doc/espel_core_layout.png

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ $(LAYER_PROPERTIES)
