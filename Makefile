# ==============================================================================
# Makefile    Builds the PGA netlists and runs its checks
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON     ?= python3
NETLIST    := build/netlist
LEAVES     := pga_ota pga_cmfb pga_bias pga_rnet pga_lvlshift
XSCHEM_OPT := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS    := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: all netlists layout model test signoff offset300 crossings screen clean \
        model-parameters model-thd model-spectrum thd-samples results check-results \
        trim-steps trim-plot

all: netlists layout model

netlists: $(LEAVES:%=$(NETLIST)/%.spice) $(NETLIST)/pga_ctrl.spice

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------

# xschem wants a writable HOME with a .xschem folder, or parallel runs exit 1
$(NETLIST)/%.spice: cells/%.sch
	@mkdir -p $(NETLIST) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) $(XSCHEM_OPT) -o $(NETLIST) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Generated schematics
# ------------------------------------------------------------------------------

.PHONY: check-generated

cells/pga_rnet.sch: cells/pga_rnet.py
	$(PYTHON) $< $@

# The committed schematic must match its script, or the netlist silently
# drifts from the sizes and reasons kept in the script
check-generated:
	@mkdir -p build/check
	$(PYTHON) cells/pga_rnet.py build/check/pga_rnet.sch
	@cmp -s cells/pga_rnet.sch build/check/pga_rnet.sch || \
	  { echo "cells/pga_rnet.sch differs from cells/pga_rnet.py output"; exit 1; }
	$(PYTHON) cells/pga_ota_cmfb.py build/check
	@for cell in pga_ota pga_cmfb; do \
	  cmp -s cells/$$cell.sch build/check/$$cell.sch || \
	  { echo "cells/$$cell.sch differs from cells/pga_ota_cmfb.py output"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Gain logic
# ------------------------------------------------------------------------------

LIBERTY    := sg13g2_stdcell_typ_1p20V_25C.lib

# Yosys scripts can't read PDK_ROOT, so the Liberty file is linked into build
build/lib/$(LIBERTY):
	@mkdir -p build/lib
	ln -sf $(STDCELL)/lib/$(LIBERTY) $@

$(NETLIST)/pga_ctrl.v: rtl/pga_ctrl.sv synth/pga_ctrl.ys build/lib/$(LIBERTY)
	@mkdir -p $(NETLIST)
	yosys -q -s synth/pga_ctrl.ys
	@test -s $@

$(NETLIST)/pga_ctrl.spice: $(NETLIST)/pga_ctrl.v tools/vlog2spice.py
	$(PYTHON) tools/vlog2spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

.PHONY: logic flow

# Testbenches on the RTL and the gate netlist, in build/logic
logic: $(NETLIST)/pga_ctrl.v
	bash benches/logic.sh

# Placement and routing of the gate netlist, in build/flow
flow: $(NETLIST)/pga_ctrl.v
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

layout: $(LAYOUTS:%=build/gds/%.gds)

# Magic writes the generated device cells into its working folder, so each
# script runs in a folder of its own and gets the GDS path from LAYOUT_GDS
build/gds/%.gds: layout/%.tcl
	@rm -rf build/layout/$* $@ && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && LAYOUT_GDS=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > magic.log 2>&1 || \
	  { tail -n 20 build/layout/$*/magic.log; exit 1; }
	@test -s $@

.PHONY: rules plots

# Latch-up and wide-metal spacing figures of every GDS in build/gds, the
# drawn ones and any copied in. With no GDS the glob stays literal and fails.
rules: layout
	$(PYTHON) tools/kit_rules.py build/gds/*.gds

plots: $(LAYOUTS:%=doc/%_layout.png) datasheet-plots

# Typical curves at tt on the extracted core, simulated under build/plots.
# The THD curves come from the model record, and without it the script stops
# before any simulation.
.PHONY: datasheet-plots
datasheet-plots: netlists layout
	$(PYTHON) tools/datasheet_plots.py

doc/%_layout.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

model: build/model/pga.osdi

build/model/pga.osdi: model/pga.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/pga.toml

# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------

# The README's results section and doc/results.rst, which the datasheet
# includes, come from the values of one sign-off run, committed with the
# commit that it ran on and its command
RESULTS_VALUES  := doc/records/signoff_values.csv
RESULTS_COMMIT  := f5c51fd
RESULTS_COMMAND := signoff run signoff/pga.toml
RESULTS         := $(PYTHON) tools/results_table.py $(RESULTS_VALUES) \
                   --commit '$(RESULTS_COMMIT)' --command '$(RESULTS_COMMAND)'

results:
	$(RESULTS)

check-results:
	$(RESULTS) --check

# ------------------------------------------------------------------------------
# Sweeps too long for CI, recorded with their failures
# ------------------------------------------------------------------------------

RECORDS := doc/records
JOBS    ?= 2

offset300: netlists layout
	@mkdir -p $(RECORDS)
	@{ echo "# Written by make offset300: dc bench, tt, 300 mismatch samples"; \
	   signoff sim signoff/pga.toml dc --corner tt --samples 300 2>&1; \
	   echo "# exit $$?"; } > $(RECORDS)/offset_300.txt
	@tail -n 4 $(RECORDS)/offset_300.txt

# THD under the kit's mismatch at slow and gain 8, which the thd rows leave out
THD_SAMPLES := signoff sim signoff/pga.toml thd --corner slow --at gain=8 --samples 30 \
               -j $(JOBS) --out build/thd_samples

thd-samples: netlists layout
	@mkdir -p $(RECORDS)
	@{ echo "# Written by make thd-samples: $(THD_SAMPLES)"; \
	   $(THD_SAMPLES) 2>&1; \
	   echo "# exit $$?"; } > $(RECORDS)/thd_samples_slow.txt
	@tail -n 4 $(RECORDS)/thd_samples_slow.txt

crossings: netlists layout
	@mkdir -p $(RECORDS)
	@{ echo "# Written by make crossings: signoff run -v sweeps/crossings.toml"; \
	   signoff run -v sweeps/crossings.toml 2>&1; \
	   echo "# exit $$?"; } > $(RECORDS)/crossings.txt
	@tail -n 4 $(RECORDS)/crossings.txt

# Gain at every trim code, at every gain and the three corners
trim-steps: netlists layout
	@mkdir -p $(RECORDS)
	@{ echo "# Written by make trim-steps: signoff sim sweeps/trim_steps.toml trim_steps at tt, slow and fast, gains 1 to 16"; \
	   signoff sim sweeps/trim_steps.toml trim_steps --corner tt,slow,fast \
	     --at gain=1,2,4,8,16 -j 2 --out build/trim_steps 2>&1; \
	   echo "# exit $$?"; } > $(RECORDS)/trim_steps.txt
	@tail -n 4 $(RECORDS)/trim_steps.txt

# Every mismatch candidate at the three corners, the reasons of those that the
# worst-case search leaves out
screen: netlists layout
	@mkdir -p $(RECORDS)
	@{ echo "# Written by make screen: signoff sim sweeps/screen.toml screen at tt, slow and fast"; \
	   signoff sim sweeps/screen.toml screen --corner tt,slow,fast -j 1 --out build/screen 2>&1; \
	   status=$$?; \
	   for corner in tt slow fast; do \
	     echo; echo "# $$corner"; cat build/screen/spec/screen/$$corner/command.log; \
	   done; \
	   echo "# exit $$status"; } > $(RECORDS)/screen.txt
	@tail -n 4 $(RECORDS)/screen.txt

# Model records from the parameters that the model bench extracts at tt.
# model-parameters reruns the bench and rewrites the committed file.
MODEL_PARAMETERS := model/parameters_tt.txt

model-parameters: netlists layout model
	signoff sim signoff/pga.toml model --corner tt -j 2 --out build/model_tt
	$(PYTHON) -m model.records parameters build/model_tt/spec/model/tt/command.log \
	  $(MODEL_PARAMETERS)

model-thd: model
	@mkdir -p $(RECORDS)
	@{ echo "# Written by make model-thd: python3 -m model.records thd $(MODEL_PARAMETERS)"; \
	   OPENBLAS_NUM_THREADS=1 $(PYTHON) -m model.records thd $(MODEL_PARAMETERS) \
	     --folder build/model/thd 2>&1; \
	   echo "# exit $$?"; } > $(RECORDS)/model_thd.txt
	@tail -n 4 $(RECORDS)/model_thd.txt

model-spectrum: model
	@mkdir -p $(RECORDS)
	@{ echo "# Written by make model-spectrum: python3 -m model.records spectrum $(MODEL_PARAMETERS)"; \
	   OPENBLAS_NUM_THREADS=1 $(PYTHON) -m model.records spectrum $(MODEL_PARAMETERS) \
	     --folder build/model/spectrum 2>&1; \
	   echo "# exit $$?"; } > $(RECORDS)/model_spectrum.txt
	@tail -n 4 $(RECORDS)/model_spectrum.txt

# ------------------------------------------------------------------------------
# Gain trim
# ------------------------------------------------------------------------------

# Nominal run of the trim bench at tt, whose sweep of every code and gain is
# plotted into the datasheet
TRIM_PLOT_RUN := signoff sim signoff/pga.toml trim --corner tt --samples 0 -j 2 --out build/trim_plot

trim-plot: netlists layout
	$(TRIM_PLOT_RUN)
	$(PYTHON) tools/trim_plot.py build/trim_plot/spec/trim/tt/trim/trim_sweep.txt \
	  doc/pga_trim_codes.png --source "$(TRIM_PLOT_RUN)"

clean:
	rm -rf build
