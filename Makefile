PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ambsar.toml
COSIM := build/cosim/ambsar_cosim.so
RTL := rtl/ambsar_cosim.sv rtl/ambsar_ctrl.sv

.PHONY: all cosim netlists test signoff typical clean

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

test: all
	$(PYTHON) -m pytest -q

typical: all
	$(SIGNOFF) sim $(CONFIG) codes --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
