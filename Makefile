PYTHON ?= python3
SIGNOFF ?= signoff
VENV := build/venv
CONFIG := signoff/ambsar.toml
COSIM := build/cosim/ambsar_cosim.so
RTL := rtl/ambsar_cosim.sv rtl/ambsar_ctrl.sv

.PHONY: all cosim netlists venv test signoff typical clean

all: cosim netlists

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
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

venv: $(VENV)/installed

test: all venv
	$(VENV)/bin/python -m pytest -q

typical: all
	$(SIGNOFF) sim $(CONFIG) codes --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# longer runs kept out of CI; their results and failures are recorded in doc/
.PHONY: fullscale-draws codes-draws mismatch-report crossings cpu-table
CORES ?= $(shell nproc)

# mismatch over the whole converter (mismatch/draws.toml): 40 draws of fullscale and 8 of codes at slow and fast
fullscale-draws: all
	$(SIGNOFF) sim mismatch/draws.toml fullscale --corner slow -j $(CORES) --out build/draws_fullscale_slow
	$(SIGNOFF) sim mismatch/draws.toml fullscale --corner fast -j $(CORES) --out build/draws_fullscale_fast

codes-draws: all
	$(SIGNOFF) sim mismatch/draws.toml codes --corner slow -j $(CORES) --out build/draws_codes_slow
	$(SIGNOFF) sim mismatch/draws.toml codes --corner fast -j $(CORES) --out build/draws_codes_fast

mismatch-report: venv
	$(VENV)/bin/python -m ambsar.mismatch $(wildcard build/draws_*) > doc/mismatch.md

# the crossings that the three corners allow: ff at 1.62 V and 85 C, ff at 1.98 V and -40 C, ss at 85 C
crossings: all
	for bench in iunit_trim drv_edges cmp_resolve cmp_loop dac_bits dac_loop th_hold th_track th_loop; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner fast --at vdd=1.62 --out build/cross_ff_low_$$bench; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner fast --at temp=-40 --out build/cross_ff_cold_$$bench; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner slow --at temp=85 --out build/cross_ss_hot_$$bench; \
	done

cpu-table:
	$(PYTHON) -m ambsar.cputable build/signoff/ambsar/spec > doc/cpu.md
