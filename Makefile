# pirqtank build and checks

CORE_LEAVES := cg_pair qcell dac bias tune
WIDEBAND_LEAVES := wb_pair wb_qcell dac bias
LEAVES := $(sort $(CORE_LEAVES) $(WIDEBAND_LEAVES))
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Python environment outside the tree, so the copies that planted faults make stay small
VENV ?= $(HOME)/.cache/pirqtank-venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export PDK_ROOT

.PHONY: all venv netlists schematic-pictures layout model model-sweeps rules typical crossings compression integration curves test pytest signoff clean

all: netlists layout model doc/pirqtank_core.png typical

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# leaf netlists, and the core built from them for LVS and extraction
netlists: $(LEAVES:%=build/%.spice) build/pirqtank_core.spice build/pirqtank_wb_core.spice

build/pirqtank_core.spice: $(CORE_LEAVES:%=build/%.spice) netlist/pirqtank_core.spice
	cat $^ > $@

build/pirqtank_wb_core.spice: $(WIDEBAND_LEAVES:%=build/%.spice) netlist/pirqtank_wb_core.spice
	cat $^ > $@

# The kit's xschemrc finds no IHP symbol unless PDK names the kit, and xschem still exits 0, so the
# netlist is searched for the text it leaves in place of a missing device.
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build -N $*.spice $<
	@test -s $@
	@if grep -q "IS MISSING" $@; then echo "$@: xschem did not find a symbol"; rm -f $@; exit 1; fi

# leaf schematics as pictures, exported by xschem as SVG without a display
schematic-pictures: $(LEAVES:%=doc/schematic_%.png)

doc/schematic_%.png: xschem/%.sch xschem/pictures.tcl
	@mkdir -p build/pictures $(HOME)/.xschem
	PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) SVG=build/pictures/$*.svg xschem -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set dark_colorscheme 0' --script xschem/pictures.tcl $<
	@test -s build/pictures/$*.svg
	convert -font DejaVu-Sans build/pictures/$*.svg -background white -flatten -colors 32 -strip -define png:exclude-chunks=date,time PNG8:$@

# the drawn core, from the kit's generators sized by the leaf netlists
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/pirqtank_core.gds

# Magic exits 0 after a Tcl error, so the old GDS is removed first and the new one must exist.
build/pirqtank_core.gds: layout/pirqtank_core.tcl build/pirqtank_core.spice
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pirqtank_core.tcl > build/layout.log 2>&1 \
	  || { tail -20 build/layout.log; exit 1; }
	@if grep -q "^Error" build/layout.log; then grep "^Error" build/layout.log; rm -f $@; exit 1; fi
	@test -s $@

doc/pirqtank_core.png: build/pirqtank_core.gds layout/png.py | venv
	$(PYTHON) layout/png.py $< $@

# the behavioural model, compiled for ngspice
model: build/pirqtank.osdi

build/pirqtank.osdi: model/pirqtank.va
	@mkdir -p build
	openvaf $< -o $@

# gain and IIP3 against code at every corner and P1dB at tt, on the models that the last
# sign-off run fitted; too long for CI on the transistors
model-sweeps: model venv
	$(PYTHON) -m meas.sweeps build/signoff/pirqtank build/sweeps doc/model_sweeps.md

# LU.b and the wide-line spacing rules, measured on the core by our own script
rules: build/pirqtank_core.gds venv
	$(PYTHON) layout/rules.py $< --cell pirqtank_core

# typical ac, noise and tran figures, the narrowband's and then the wideband's
typical: netlists venv
	signoff sim signoff/pirqtank.toml ac --corner tt --samples 0
	signoff sim signoff/pirqtank.toml noise --corner tt --samples 0
	signoff sim signoff/pirqtank.toml tran --corner tt --samples 0
	signoff sim signoff/pirqtank_wb.toml wide_ac --corner tt --samples 0
	signoff sim signoff/pirqtank_wb.toml wide_noise --corner tt --samples 0

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold ff_hot_low ss_passives_fast ff_passives_slow
CROSSING_BENCHES := ac noise kick dac bias bias_start startup

crossings: netlists venv
	@rm -f build/crossings.log; failed=0; \
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/pirqtank.toml $$bench --corner $$corner --samples 0 >> build/crossings.log 2>&1 \
	    || { echo "crossings: $$bench at $$corner missed a row or failed" | tee -a build/crossings.log; failed=1; }; \
	done; done; grep -E "^[a-z_]+ [a-z_]+( code=[0-9])?: " build/crossings.log; exit $$failed

# input 1 dB compression point on the extracted core at the four corners, with the tune bank all
# off and at its default code, outside CI
compression: netlists layout venv
	signoff sim extras/pirqtank.toml p1db --corner tt,ss_hot,ff_cold,ss_cold --at tune_code=0,7 \
	  --samples 0 -j 4 --out build/signoff/compression

# figures for a receiver integrator on the extracted core, written to doc/integration.md. Each
# run leaves its command line in its folder, where the page reads it.
INTEGRATION := build/signoff/integration
INTEGRATION_CORNERS := tt,ss_hot,ff_cold,ss_cold
INTEGRATION_CODES := 0,1,2,3,4,5,6,7

define integration_run
	signoff sim extras/pirqtank.toml $(2) --samples 0 -j 2 --out $(INTEGRATION)/$(1)
	echo "signoff sim extras/pirqtank.toml $(2) --samples 0 -j 2 --out $(INTEGRATION)/$(1)" > $(INTEGRATION)/$(1)/command
endef

integration: netlists layout venv
	$(call integration_run,sparam_tt,sparam --corner tt)
	$(call integration_run,sparam_ff_cold,sparam --corner ff_cold --at code=7)
	$(call integration_run,dc,dc --corner $(INTEGRATION_CORNERS))
	$(call integration_run,wake,wake --corner $(INTEGRATION_CORNERS))
	@# Rows held at code 4 (qcell_degeneration, the stretch IIP3) miss at other codes, so this
	@# run's status is not read. The page writer fails on any figure that the run did not print.
	-$(call integration_run,codes,ac noise iip3 --corner tt --at code=$(INTEGRATION_CODES))
	$(PYTHON) -m meas.integration $(INTEGRATION) doc/integration.md

# datasheet curves from the last sign-off run, or from the signoff sim runs beside it
curves: venv
	$(PYTHON) doc/curves.py build/signoff/pirqtank --out doc/curves

pytest: venv
	$(PYTHON) -m pytest -q tests

# The wideband variant still has rows in signoff/pending, so it runs without --release, where it
# ends in SIGNOFF OPEN while every failure is on that list. Any other failure still stops here.
PENDING_CONFIGS := signoff/pirqtank_wb.toml

signoff: netlists layout model venv
	@for config in $(filter-out $(PENDING_CONFIGS),$(SIGNOFF_CONFIGS)); do signoff run $$config --release || exit 1; done
	@for config in $(PENDING_CONFIGS); do signoff run $$config || exit 1; done

test: pytest rules signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
