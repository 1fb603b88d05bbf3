# bomvar: 24 GHz variable-gain LNA hard macro on IHP SG13G2.
# Netlists come from the xschem leaf cells into build/netlist; every simulation runs through
# signoff (signoff/bomvar.toml), which supplies the kit's models, the corner and the cells.

SHELL     := /bin/bash
CONFIG    := signoff/bomvar.toml
CORNER    ?= tt
SEED      ?= 7
PYTHON    ?= python3
export PDK := ihp-sg13g2

CELLS     := bomvar_core bomvar_switch bomvar_bias bomvar_buffer bomvar_slice
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
XSCHEM    := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

# make sim CORNER=slow runs both slow corners, fast both fast ones; a corner's own name runs it alone.
corners_slow := slow_cold,slow_hot
corners_fast := fast_cold,fast_hot
SIM_CORNERS   = $(or $(corners_$(CORNER)),$(CORNER))

.PHONY: all netlists codes sim mc unit stability kick test pytest logic logic-run logic-bench logic-synth \
        vectors vectors-check signoff pending layout lvs pex model clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@" >&2; exit 1; }

build/netlist/bomvar_core.spice: xschem/bomvar_slice.sch xschem/bomvar_slice.sym

# The main job: S21, phase and S11 per code at the typical corner, as a table.
codes: netlists
	signoff sim $(CONFIG) codes --corner tt
	$(PYTHON) python/reduce.py codes --table --dir build/signoff/bomvar.sim.codes/spec/codes/tt

# .sp and .noise over all codes at a corner (slow, fast, tt or one corner's name).
sim: netlists
	signoff sim $(CONFIG) codes noise --corner $(SIM_CORNERS)

# Fixed-seed mismatch of the gain steps: 30 samples at tt; SEED picks the draw.
mc: netlists
	signoff sim $(CONFIG) steps --corner tt --seed $(SEED)

unit stability kick: netlists
	signoff sim $(CONFIG) $@ --corner $(SIM_CORNERS)

# The sequencer's RTL bench (Icarus) and its synthesis check (Yosys).
build/logic/tb_bomvar_seq.vvp: logic/bomvar_seq.sv logic/tb_bomvar_seq.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# logic-run prints the bench's figure (failures = N) and fails only if the bench could not run;
# logic-bench also fails on any failure.
logic-run: build/logic/tb_bomvar_seq.vvp
	@vvp -n $< | tee build/logic/tb_bomvar_seq.log
	@tail -n 1 build/logic/tb_bomvar_seq.log | grep -qE '^failures = [0-9]+$$' || { echo "the logic bench printed no failure count" >&2; exit 1; }

logic-bench: logic-run
	@tail -n 1 build/logic/tb_bomvar_seq.log | grep -qx 'failures = 0'

logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang logic/bomvar_seq.sv; synth -top bomvar_seq; check -assert; stat"

logic: logic-bench logic-synth
	@echo "make logic: the OpenROAD flow of the sequencer is not built yet (a later issue); the Icarus bench and Yosys ran." >&2
	@exit 1

# spice/codes.spice is written by the RTL bench: the code-to-enable map the benches use.
vectors: build/logic/tb_bomvar_seq.vvp
	vvp -n $< +vectors=spice/codes.spice > build/logic/vectors.log

vectors-check: build/logic/tb_bomvar_seq.vvp
	@mkdir -p build/logic
	vvp -n $< +vectors=build/logic/codes.spice > build/logic/vectors.log
	@diff -u spice/codes.spice build/logic/codes.spice || { echo "spice/codes.spice differs from what the RTL gives: run make vectors" >&2; exit 1; }

pytest:
	$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests: that is a failure" >&2; exit 1; fi; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# The sign-off, then the pending list, whatever the verdict.
signoff: netlists
	signoff run $(CONFIG); status=$$?; $(MAKE) -s pending; exit $$status

# Everything CI runs.
test: netlists pytest logic-bench logic-synth vectors-check signoff

# The drawn core: the KLayout script draws build/layout/bomvar_core.gds with the kit's PCells and
# writes the lines' series R and L (layout/bomvar_wiring.spice, committed). PNG=docs/layout.png
# also renders the layout's picture. lvs runs signoff's DRC and LVS on it (signoff/core.toml);
# pex adds the extraction whose netlist the core's rows simulate (build/extracted by signoff).
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PDK_ROOT     ?= /opt/pdk
CORE_CONFIG  := signoff/core.toml
PNG          ?=
export PDK_ROOT

layout: build/layout/bomvar_core.gds

build/layout/bomvar_core.gds: layout/bomvar_core.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/bomvar_core.py -rd out=$@ \
	  -rd wiring=layout/bomvar_wiring.spice $(if $(PNG),-rd png=$(PNG))

lvs: layout netlists
	signoff run $(CORE_CONFIG) --only drc,lvs

pex: layout netlists
	signoff run $(CORE_CONFIG) --only drc,lvs,pex
	signoff extract $(CORE_CONFIG) bomvar_core

model:
	@echo "make model: the Verilog-A model is not built yet (a later issue)." >&2
	@exit 1

clean:
	rm -rf build
