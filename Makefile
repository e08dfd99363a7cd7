PYTHON ?= python3
SIGNOFF ?= signoff
VENV := build/venv
CONFIG := signoff/ambsar.toml
COSIM := build/cosim/ambsar_cosim.so
RTL := rtl/ambsar_cosim.sv rtl/ambsar_ctrl.sv

.PHONY: all cosim netlists layout layout-png venv test signoff typical clean logic logic-reset flow

all: cosim netlists layout

# verilator through ngspice's vlnggen script; it names the library after the first .v file, so it is renamed
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module ambsar_cosim -Wall $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

cosim: $(COSIM)

spice/ambsar_iunit.spice: spice/ambsar_iunit.py
	$(PYTHON) $< $@

netlists: spice/ambsar_iunit.spice

# the test packages live in a virtual environment of the project's own, so a fresh machine needs only python3
$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test,plot]"
	touch $@

venv: $(VENV)/installed

test: all venv
	$(VENV)/bin/python -m pytest -q

typical: all
	$(SIGNOFF) sim $(CONFIG) codes --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

# the register's benches in Icarus and its stock flow; MODEL_DIR points the logic bench at another model folder
logic:
	tb/run.sh logic

logic-reset:
	tb/run.sh logic_reset

flow:
	flow/run.sh

clean:
	rm -rf build

# longer runs kept out of CI; their results and failures are recorded in doc/
.PHONY: fullscale-draws codes-draws mismatch-report crossings crossings-table cpu-table model-run model-histogram \
	model-spectrum
CORES ?= $(shell nproc)

# mismatch over the whole converter (mismatch/draws.toml): 40 draws of fullscale and 8 of codes at slow and fast
FULLSCALE_DRAWS ?= 40
CODES_DRAWS ?= 8

# one signoff sim a bench and corner, so that the corners can run apart (make -j2, or one after the other); the
# whole target runs both corners even when the first misses a row, and fails if either did
fullscale-draws codes-draws:
	status=0; for corner in slow fast; do $(MAKE) $@-$$corner || status=1; done; exit $$status

fullscale-draws-%: all
	$(SIGNOFF) sim mismatch/draws.toml fullscale --corner $* --samples $(FULLSCALE_DRAWS) -j $(CORES) \
		--out build/draws_fullscale_$*

codes-draws-%: all
	$(SIGNOFF) sim mismatch/draws.toml codes --corner $* --samples $(CODES_DRAWS) -j $(CORES) \
		--out build/draws_codes_$*

mismatch-report: venv
	$(VENV)/bin/python -m ambsar.mismatch $(wildcard build/draws_*) > doc/mismatch.md

# each block's shortest bench at the crossings of process, supply, temperature and passives that the three
# sign-off corners leave out (crossings/sweep.toml), one run folder each; then the table in doc/crossings.md
CROSSING_BENCHES := iunit_trim drv_edges cmp_resolve cmp_loop dac_bits dac_headroom dac_loop th_hold th_track \
	th_loop
CROSSING_CASES := ff_1v62_85 ff_1v98_m40 ss_1v98_85 sf_1v62_m40 sf_1v62_85 sf_1v98_85 fs_1v62_m40 fs_1v62_85 \
	fs_1v98_85 tt_passives_high tt_passives_low tt_vdda_low tt_vddd_low
CROSSING_JOBS ?= 3

crossings: all
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for case in $(CROSSING_CASES); do echo $$bench $$case; done; done | \
		xargs -P $(CROSSING_JOBS) -L 1 sh -c '$(SIGNOFF) sim crossings/sweep.toml $$0 --corner $$1 -j 1 \
			--out build/crossings/$$0/$$1 > build/crossings/$$0.$$1.log 2>&1 || true'
	$(MAKE) crossings-table

crossings-table:
	PYTHONPATH=python $(PYTHON) -m ambsar.crossings build/crossings > doc/crossings.md

# the DAC's layout, drawn by Magic from the kit's device generators (layout/ambsar_dac.tcl); build/ only
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/ambsar_dac.gds: layout/ambsar_dac.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ambsar_dac.tcl < /dev/null > magic.log 2>&1
	@grep -q '^ambsar_dac: ' build/layout/magic.log || { cat build/layout/magic.log; rm -f $@; exit 1; }
	@grep '^ambsar_dac: ' build/layout/magic.log

layout: build/layout/ambsar_dac.gds

# the layout plot in doc/ (committed): KLayout in batch
layout-png: build/layout/ambsar_dac.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/ambsar_dac.gds -rd png=doc/ambsar_dac_layout.png

# long records on the model (doc/model.md): the model bench once at MODEL_CORNER, nominal draw, then a ramp of
# 65536 conversions for the code histogram and a 65536-point sine, both with the parameters that run printed
MODEL_CORNER ?= tt
MODEL_RUN := build/model_$(MODEL_CORNER)
MODEL_LOG := $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/command.log

$(MODEL_LOG): all
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 0 -j 1 --out $(MODEL_RUN)
	@test -f $@

model-run: $(MODEL_LOG)

model-histogram: $(MODEL_LOG)
	PYTHONPATH=python $(PYTHON) -m ambsar.records histogram $(MODEL_LOG) $(MODEL_RUN)/records

model-spectrum: $(MODEL_LOG)
	PYTHONPATH=python $(PYTHON) -m ambsar.records spectrum $(MODEL_LOG) $(MODEL_RUN)/records

# the DAC's 127 to 128 step under a threshold gradient (signoff/ambsar_gradient.toml), at tt, schematic
.PHONY: gradient
gradient: layout
	$(SIGNOFF) sim signoff/ambsar_gradient.toml gradient --corner tt --out build/gradient

# the table is written anew; the sections below it in doc/cpu.md stay
cpu-table:
	mkdir -p build
	PYTHONPATH=python $(PYTHON) -m ambsar.cputable build/signoff/ambsar/spec > build/cpu.md
	if grep -q '^## ' doc/cpu.md; then echo >> build/cpu.md; sed -n '/^## /,$$p' doc/cpu.md >> build/cpu.md; fi
	mv build/cpu.md doc/cpu.md

# the trim report from the fullscale runs of sign-off run folders (every corner from exactly one folder)
.PHONY: trim-report plots
TRIM_RUNS ?= build/signoff/ambsar
TRIM_LABEL ?=
TRIM_OUT ?= doc/trim.md

trim-report:
	PYTHONPATH=python $(PYTHON) -m ambsar.trimreport $(TRIM_RUNS) --label '$(TRIM_LABEL)' --out $(TRIM_OUT)

# the datasheet's plots: transfer, DNL and INL of the worst dnl draw, and the model's spectrum of the nominal
# draw at typical (the sndr_nominal row's run)
PLOTS ?= doc
DNL_RUNS ?= build/signoff/ambsar
SPECTRUM_CODES ?= build/signoff/ambsar/spec/model/tt/codes.txt
SPECTRUM_TITLE ?= Model, nominal draw at tt, 4096 points

plots: venv
	mkdir -p $(PLOTS)
	$(VENV)/bin/python -m ambsar.plots --dnl $(DNL_RUNS) --codes $(SPECTRUM_CODES) --out $(PLOTS) \
		--spectrum-title '$(SPECTRUM_TITLE)'
