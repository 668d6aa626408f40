# Woodamp: build, simulate and sign off.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/woodamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEED ?= 7
comma := ,
CHANNEL_RUNS := build/signoff/woodamp.sim.channel/spec/channel

.PHONY: build layout typ corners mc wake test clean

build: build/mems.osdi build/cosim/seq_cosim.so build/offset.sp build/controls/kd_tran.spice build/layout/c2v_core.gds

build/mems.osdi: benches/mems.va
	mkdir -p build
	openvaf $< -o $@

# The C2V core's GDS, and its picture in doc/ (committed)
PYTHON_EXE ?= python3
layout: build/layout/c2v_core.gds

build/layout/c2v_core.gds: layout/c2v_core.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/c2v_core.py $@ doc/c2v_core_layout.png

# The offset deck is written by the channel driver; benches/offset.sp is its committed copy.
build/offset.sp: benches/channel.py
	mkdir -p build
	$(PYTHON) benches/channel.py --write-offset-deck $@

# The gain-stage testbenches' sequencer stand-ins; benches/controls/ holds their committed copies.
build/controls/kd_tran.spice: tools/block_controls.py
	$(PYTHON) tools/block_controls.py build/controls

# Verilator turns the sequencer and its clock into a library that d_cosim loads.
build/cosim/seq_cosim.so: benches/seq_cosim.v rtl/sequencer.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --timing ../../benches/seq_cosim.v ../../rtl/sequencer.sv > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f $@

# signoff sim also exits non-zero for the model agreement row, which waits for the loop model, so
# the channel's own figures decide whether a run worked: $(call channel_runs,SIM ARGUMENTS,RUN FOLDERS)
define channel_runs
	rm -rf $(CHANNEL_RUNS)
	-$(SIGNOFF) sim $(CONFIG) channel $(1)
	for log in $(patsubst %,$(CHANNEL_RUNS)/%/command.log,$(2)); do test -f $$log && grep -q "^ring_shrink = " $$log || exit 1; done
endef

typ: build
	$(call channel_runs,--corner tt,tt)
	$(PYTHON) tools/plot_channel.py $(CHANNEL_RUNS)/tt/wave.txt build/channel_typ.png

corners: build
	$(call channel_runs,--corner tt$(comma)ss_cold$(comma)ff_hot,tt ss_cold ff_hot)

# The sweep's own rows hold every mismatch sample to the channel's limits. signoff's line for each
# row is its verdict, and values.csv names the figure of each sample.
MC_OUT := build/signoff/mc
mc: build
	rm -rf $(MC_OUT)
	-$(SIGNOFF) sim benches/mc.toml channel --corner tt --samples 4 --seed $(SEED) --out $(MC_OUT) | tee build/mc.log
	grep -E '^(ring_shrink|supply_ua)_mc,' $(MC_OUT)/spec/values.csv
	for row in ring_shrink_mc supply_ua_mc; do grep -q "^row $$row, met" build/mc.log || { echo "mc: $$row is missed or not measured in some sample"; exit 1; }; done

wake: build
	$(SIGNOFF) sim $(CONFIG) wake --corner ss_cold

test: build
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
