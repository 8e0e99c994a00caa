# ------------------------------------------------------------------------------
# Makefile   build, tests and sign-off of reufold
# ------------------------------------------------------------------------------

PYTHON  ?= python3
NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

BUILD   := build
RTL     := rtl/calibration.sv rtl/calibration_cosim.sv
COSIM   := $(BUILD)/calibration_cosim.so
LAYOUT  := $(BUILD)/layout/core.gds
CAPDAC  := $(BUILD)/layout/capdac.gds
MERGED  := $(BUILD)/extracted/core_merged.spice $(BUILD)/extracted/capdac_merged.spice
CORE_TCL := layout/core.tcl layout/draw.tcl layout/bias.tcl layout/ota.tcl layout/cmfb.tcl

CROSSING_CORNERS := ss_1v32_cold ff_1v14_hot ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := ota common_mode stability startup noise settling offset

.PHONY: build layout capdac extracted test ramp flow crossings signoff check clean

build: $(COSIM) $(LAYOUT) $(MERGED) $(CAPDAC)

layout: $(LAYOUT)

extracted: $(MERGED)

# The generators write their cells beside the layout, so Magic runs in the
# build folder.
$(LAYOUT): $(CORE_TCL)
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/core.tcl > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	test -f $(LAYOUT) || { tail -30 $(BUILD)/layout/magic.log; exit 1; }

# capdac is drawn in a folder of its own, so that its generated cells never
# meet the core's, and its GDS is copied beside the core's once the core is
# drawn, because the core's rule empties build/layout. Magic writes rhigh
# without nSD, which layout/nsd.py adds.
capdac: $(CAPDAC)

$(CAPDAC): layout/capdac.tcl layout/draw.tcl layout/nsd.py | $(LAYOUT)
	rm -rf $(BUILD)/capdac
	mkdir -p $(BUILD)/capdac
	cd $(BUILD)/capdac && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/capdac.tcl > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	test -f $(BUILD)/capdac/capdac.gds || { tail -30 $(BUILD)/capdac/magic.log; exit 1; }
	$(PYTHON) layout/nsd.py $(BUILD)/capdac/capdac.gds
	cp $(BUILD)/capdac/capdac.gds $@

# The stage simulates Magic's extraction of each drawn block with its parallel
# fingers merged, which runs the stage's transients in less than half the
# time. The blocks' own configurations sign off on Magic's netlists as they are.
$(BUILD)/extracted/core_merged.spice: $(LAYOUT) reufold/parallel.py
	rm -rf $(BUILD)/extracted/core
	signoff extract signoff/core.toml core --to $(BUILD)/extracted/core
	$(PYTHON) -m reufold.parallel $(BUILD)/extracted/core/core.spice $@

$(BUILD)/extracted/capdac_merged.spice: $(CAPDAC) reufold/parallel.py
	rm -rf $(BUILD)/extracted/capdac
	signoff extract signoff/capdac.toml capdac --to $(BUILD)/extracted/capdac
	$(PYTHON) -m reufold.parallel $(BUILD)/extracted/capdac/capdac.spice $@

# vlnggen names its library after the first argument ending in .v, so the
# wrapper is linked in under that name. Verilator reads it as SystemVerilog.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/calibration_cosim_obj_dir $(BUILD)/calibration_cosim.v $(COSIM)
	mkdir -p $(BUILD)
	ln -s ../rtl/calibration_cosim.sv $(BUILD)/calibration_cosim.v
	cd $(BUILD) && $(NGSPICE) -b -- $(VLNGGEN) --top-module calibration_cosim \
		calibration_cosim.v ../rtl/calibration.sv > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f $(COSIM) || { tail -30 $(BUILD)/vlnggen.log; exit 1; }

test: build
	$(PYTHON) -m pytest -q tests

# whole stage at typical, trim at mid-code from pins
ramp: build
	signoff sim signoff/reufold.toml ramp --corner tt

# calibration logic through the OpenROAD flow, timed at slow and fast
flow:
	$(PYTHON) flow/run.py

# each block's shortest bench once at the crossings of the ranges, outside CI
crossings: build
	rm -f $(BUILD)/crossings.log
	status=0; for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim benches/crossings/crossings.toml $$bench --corner $$corner \
				>> $(BUILD)/crossings.log 2>&1 || status=1; \
		done; \
	done; cat $(BUILD)/crossings.log; exit $$status

# every configuration in signoff/, then the open items
signoff: build
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# what CI runs
check: test signoff

clean:
	rm -rf $(BUILD)
