# Menkap build and daily targets

CELLS := sample_switch cdac dac_driver comparator bias
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/menkap.toml
CORNER ?= tt
FIN ?= 1000
PYTHON ?= python3

.PHONY: all netlists rtl generated test convert wake noise cdac model sndr datasheet signoff clean

all: netlists rtl

# GENERATED SOURCES
generated:
	$(PYTHON) -m menkap.weights --list 0 --svh rtl/menkap_weights.svh --json menkap/weights.json
	$(PYTHON) scripts/gen_cdac_sch.py
	$(PYTHON) scripts/gen_dac_driver_sch.py

# NETLISTS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@

# LOGIC
rtl: build/rtl/sar_logic.vvp build/rtl/sar_logic.v

build/rtl/sar_logic.vvp: rtl/sar_logic.sv rtl/menkap_weights.svh
	@mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ rtl/sar_logic.sv

build/rtl/sar_logic.v: rtl/sar_logic.sv rtl/menkap_weights.svh scripts/synth.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -c scripts/synth.tcl

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# DAILY BENCHES
convert: all
	signoff sim $(CONFIG) convert --corner $(CORNER)

wake: all
	signoff sim $(CONFIG) wake --corner $(CORNER)

noise: all
	signoff sim $(CONFIG) comp_noise --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
