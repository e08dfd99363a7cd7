PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ambsar.toml
COSIM := build/cosim/ambsar_cosim.so
RTL := rtl/ambsar_cosim.sv rtl/ambsar_ctrl.sv

.PHONY: all cosim netlists layout layout-png test signoff typical clean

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

test: all
	$(PYTHON) -m pytest -q

typical: all
	$(SIGNOFF) sim $(CONFIG) codes --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# longer runs kept out of CI; their results and failures are recorded in docs/
.PHONY: fullscale-draws crossings cpu-table

fullscale-draws: all
	$(SIGNOFF) sim $(CONFIG) fullscale --corner slow --samples 40 --out build/draws_slow
	$(SIGNOFF) sim $(CONFIG) fullscale --corner fast --samples 40 --out build/draws_fast

# the crossings that the three corners allow: ff at 1.62 V and 85 C, ff at 1.98 V and -40 C, ss at 85 C
crossings: all
	for bench in iunit_trim drv_edges cmp_resolve cmp_loop dac_bits dac_loop th_hold th_track th_loop; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner fast --at vdd=1.62 --out build/cross_ff_low_$$bench; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner fast --at temp=-40 --out build/cross_ff_cold_$$bench; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner slow --at temp=85 --out build/cross_ss_hot_$$bench; \
	done

# the DAC's layout, drawn by Magic from the kit's device generators (layout/ambsar_dac.tcl); build/ only
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/ambsar_dac.gds: layout/ambsar_dac.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ambsar_dac.tcl < /dev/null > magic.log 2>&1
	@grep -q '^ambsar_dac: ' build/layout/magic.log || { cat build/layout/magic.log; rm -f $@; exit 1; }
	@grep '^ambsar_dac: ' build/layout/magic.log

layout: build/layout/ambsar_dac.gds

# the layout plot in docs/ (committed): KLayout in batch
layout-png: build/layout/ambsar_dac.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/ambsar_dac.gds -rd png=docs/ambsar_dac_layout.png

cpu-table:
	$(PYTHON) -m ambsar.cputable build/signoff/ambsar/spec > docs/cpu.md
