# Menkap build and daily targets

CELLS := sample_switch cdac dac_driver comparator bias
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/menkap.toml
CORNER ?= tt
FIN ?= 1000
PYTHON ?= python3

.PHONY: all netlists layout rtl generated test convert convert-fine wake noise cdac model sndr datasheet signoff clean logic-bench check

all: netlists layout rtl

# GENERATED SOURCES
generated:
	$(PYTHON) -m menkap.weights --list 0 --svh rtl/menkap_weights.svh --json menkap/weights.json
	$(PYTHON) scripts/gen_cdac_sch.py
	$(PYTHON) scripts/gen_dac_driver_sch.py
	$(PYTHON) scripts/gen_sample_switch_sch.py

# NETLISTS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdac.gds

build/layout/cdac.gds: xschem/cdac_layout.tcl menkap/weights.json
	@mkdir -p build/layout
	$(MAGIC) xschem/cdac_layout.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep '^cdac:' build/layout.log

# the committed picture of the drawn array
doc/cdac_layout.png: build/layout/cdac.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $< $@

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

convert-fine: all
	signoff sim $(CONFIG) convert -D convert_deck=convert_fine --corner $(CORNER)

wake: all
	signoff sim $(CONFIG) wake --corner $(CORNER)

noise: all
	signoff sim $(CONFIG) comp_noise --corner $(CORNER)

cdac: all
	signoff run signoff/cdac.toml

model: all
	signoff sim $(CONFIG) linearity --corner $(CORNER)

sndr: all
	MENKAP_FIN=$(FIN) signoff sim $(CONFIG) sndr --corner $(CORNER) --out build/signoff/sndr_$(FIN)

# from the last signoff run of both configurations
datasheet:
	$(PYTHON) scripts/datasheet.py

signoff: all
	signoff run signoff/cdac.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# LOGIC BENCH
logic-bench: rtl
	iverilog -g2012 -I rtl -o build/rtl/sar_logic_tb.vvp rtl/sar_logic.sv model/menkap_model.sv tests/sar_logic_tb.sv
	vvp -n build/rtl/sar_logic_tb.vvp

# GATE-LEVEL LOGIC FOR THE POWER BENCH
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
rtl: build/rtl/sar_logic_activity.vvp

build/rtl/sar_logic_activity.vvp: benches/sar_logic_activity.sv build/rtl/sar_logic.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s sar_logic_activity -o $@ $^ $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# EVERYTHING THAT CI RUNS
check: all
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	$(PYTHON) scripts/datasheet.py || status=1; exit $$status
