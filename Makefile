# BASQ build and test
SHELL := /bin/bash
BUILD := build
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(CELLS))
RTL := rtl/basq_ctrl.sv rtl/basq_clkgate.sv
COSIM := $(BUILD)/cosim/basq_ctrl_cosim.so
LOGIC_CELLS := $(BUILD)/synth/basq_logic_cells.spice

.PHONY: all netlists cosim synth convert test signoff pytest design crossings clean
all: netlists cosim synth layout

# Leaf cells from xschem
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/%.sch tools/netlist_cell.sh tools/netcase.py
	tools/netlist_cell.sh $< $(BUILD)/netlist
	python3 tools/netcase.py $@

# Controller in ngspice through d_cosim
# vlnggen names its library after a .v source, and a .sv one leaves it as a bare ".so".
cosim: $(COSIM)

$(COSIM): rtl/basq_ctrl_cosim.sv $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(addprefix ../../,$^) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; exit 1; }
	@# the SPICE instance lists status before controls
	grep -o 'status\|controls' $(BUILD)/cosim/_obj_dir/outputs.h | paste -sd' ' | grep -qx 'status controls'
	mv $(BUILD)/cosim/.so $@

# Controller as the kit's standard cells, for the power and sleep benches
synth: $(LOGIC_CELLS)

$(BUILD)/synth/basq_ctrl.v: flow/synth.tcl $(RTL)
	mkdir -p $(BUILD)/synth
	SYNTH_OUT=$@ TMPDIR=/tmp yosys -q -c flow/synth.tcl -l $(BUILD)/synth/yosys.log

$(LOGIC_CELLS): $(BUILD)/synth/basq_ctrl.v tools/vlog2spice.py
	python3 tools/vlog2spice.py $< $(KIT_CELLS) $@

# Drawn reference pair: Magic in batch writes build/layout/basq_refpair.mag, its subcells and GDS
.PHONY: layout
layout:
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/basq_refpair.tcl < /dev/null > magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	test -f $(BUILD)/layout/basq_refpair.mag -a -f $(BUILD)/layout/basq_refpair.gds && ! grep -q '^Error' $(BUILD)/layout/magic.log \
	  || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# A short conversion at the typical corner
convert: all
	signoff sim signoff/basq.toml convert --corner typical --out $(BUILD)/convert
	grep '^# frame' $(BUILD)/convert/spec/convert/typical/run.log || true

# Sign-off on every configuration, then the project's own tests
test: signoff pytest

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pytest:
	python3 -m pytest -q tests

# Block design benches (outside CI): every bench of each benches/design/*.toml at the three corners
DESIGN_CONFIGS := $(wildcard benches/design/*.toml)
design: all
	@status=0; for config in $(DESIGN_CONFIGS); do \
	  benches=$$(sed -n 's/^name = "\(.*\)"/\1/p' $$config); \
	  signoff sim $$config $$benches --corner typical,slow_cold,fast_hot \
	    --out $(BUILD)/design/$$(basename $$config .toml) || status=1; \
	done; exit $$status

# Shortest bench of each block, and the converter, at the crossings of the ranges (outside CI)
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
crossings: all
	signoff sim benches/design/crossings.toml \
	  $$(sed -n 's/^name = "\(.*\)"/\1/p' benches/design/crossings.toml) \
	  --corner $(CROSSINGS) --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
