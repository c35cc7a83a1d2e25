# VIEL regulator
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/viel.toml

.PHONY: all deps sim test layout layout-png datasheet-plots signoff crossings clean

all: test

# Python packages for the tests and the plots
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# regulator at the typical corner, the function bench
sim: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# measurement tests on known signals
test: deps
	$(PYTHON) -m pytest -q tests

# layout, one script a cell, then the core and the macro with its LEF, all under build/layout
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := viel_erramp viel_clamp viel_pass viel_bias viel_divider viel_outcap viel_enable viel_vinok viel_softstart viel_discharge viel_cbias
LAYOUTS := $(BLOCKS) viel_core viel
layout:
	@mkdir -p build/layout
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@for cell in $(LAYOUTS); do \
	  echo "layout: drawing $$cell"; rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
	    || { tail -n 20 build/layout/$$cell.log; echo "layout: magic failed on $$cell"; exit 1; }; \
	  test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; echo "layout: build/layout/$$cell.gds was not written"; exit 1; }; \
	done

# layout plots for the docs, drawn with the kit's KLayout layer colours
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py

# datasheet curves at tt, from signoff's decks rerun with their waveforms written
datasheet-plots: layout
	$(PYTHON) scripts/datasheet_plots.py

# full sign-off of every configuration
signoff: layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# crossings outside CI: fast devices with low rails and cold, then each corner with the other passives
# A row missed at a crossing makes signoff sim exit non-zero; the sweep goes on so that every case is recorded.
CROSS_BENCHES := dc loop psrr load_step line_step iq startup bias_start function power_down noise
crossings: layout
	-$(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner ff_hot --at vdd=1.62 --at vaux=2.97 --samples 0 --out build/crossings/ff_low_rails
	-$(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) clamp bias_op --corner ff_hot --at temp=-40 --samples 0 --out build/crossings/ff_cold
	-$(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner ss_cold,ss_hot --samples 0 --out build/crossings/ss
	-$(SIGNOFF) sim $(CONFIG) $(CROSS_BENCHES) --corner ff_hot --samples 0 --out build/crossings/ff
	-$(PYTHON) scripts/passive_swap.py build/crossings/ss low
	-$(PYTHON) scripts/passive_swap.py build/crossings/ff high

clean:
	rm -rf build
