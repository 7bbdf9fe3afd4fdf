# Menkap build and daily targets

CELLS := sample_switch cdac dac_driver comparator bias
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/menkap.toml
CORNER ?= tt
FIN ?= 1000
PYTHON ?= python3

.PHONY: all netlists layout rtl generated test convert convert-fine wake noise cdac comparator model sndr datasheet signoff clean logic-bench check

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

# the switch netlist carries the bootstrap core below it
build/xschem/sample_switch.spice: xschem/bootstrap.sch xschem/bootstrap.sym

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdac.gds build/layout/comparator.gds build/layout/dac_driver.gds build/layout/bias.gds \
	build/layout/sample_switch.gds

# each drawn cell is one Magic script beside its schematic; its log keeps the size it prints
build/layout/%.gds: xschem/%_layout.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/$*_layout.log 2>&1 || (tail -20 build/$*_layout.log; exit 1)
	@grep '^$*:' build/$*_layout.log

# the array takes its units from the weights
build/layout/cdac.gds: menkap/weights.json
# the drivers take their sizes from the netlist and their pin places from the drawn array
build/layout/dac_driver.gds: build/xschem/dac_driver.spice build/layout/cdac.gds
# the switches take their widths from the netlist and their pin places from the drawn drivers
build/layout/sample_switch.gds: build/xschem/sample_switch.spice build/layout/dac_driver.gds

# the committed pictures of the drawn cells and of the core they make
doc/core_layout.png: layout scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py --core build/layout $@

doc/%_layout.png: build/layout/%.gds scripts/plot_layout.py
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

comparator: all
	signoff run signoff/comparator.toml

model: all
	signoff sim $(CONFIG) linearity --corner $(CORNER)

sndr: all
	MENKAP_FIN=$(FIN) signoff sim $(CONFIG) sndr --corner $(CORNER) --out build/signoff/sndr_$(FIN)

# from the last signoff run of both configurations
datasheet:
	$(PYTHON) scripts/datasheet.py

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# LOGIC BENCH
logic-bench: rtl
	$(PYTHON) -m menkap.power sources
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

# CORNER CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the specification's ranges. Set
# CROSSING_BENCHES to run some of them only.
CROSSINGS := slow_hot fast_cold fast_low sf_low sf_high fs_low fs_high ss_passive_low ff_passive_high
CROSSING_BENCHES ?= sample_switch comp_noise comp_offset startup dac_settle ends
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/signoff/crossings/$(bench)/%.log))

.PHONY: crossings FORCE

crossings: all
	$(MAKE) -j3 $(CROSSING_LOGS)
	$(PYTHON) scripts/crossings.py $(CROSSING_LOGS)

# --samples 0 leaves the mismatch rows out, so comp_offset runs on nominal devices. A missed row
# makes sim exit 1 after printing its figures, so the recipe keeps going and the table judges the log.
build/signoff/crossings/%.log: FORCE
	@mkdir -p $(@D)
	@start=$$(date +%s); \
	signoff sim benches/crossings.toml $(*D) --corner $(*F) --samples 0 --out build/signoff/crossings/$* > $@ 2>&1; \
	status=$$?; \
	echo "exit $$status after $$(( $$(date +%s) - start )) s" >> $@; \
	echo "$*: exit $$status"

FORCE:
