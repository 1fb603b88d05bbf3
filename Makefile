# ------------------------------------------------------------------------------
# bomvar: the build, the benches and the sign-off (make codes, make test; the front page, README.md, 4)
# ------------------------------------------------------------------------------
# Netlists come from the xschem leaf cells into build/netlist, and the drawn core from its script
# into build/layout (make layout), before every simulation; each runs through signoff
# (signoff/bomvar.toml), which supplies the kit's models, the corner and the cells, and extracts
# the core.
# Before its first Python step make installs requirements.txt into $(PYTHON), so that a fresh
# clone needs no set-up of its own (doc/design.md, 6). JOBS=N limits signoff to N cores
# (default: all the process may use).

SHELL     := /bin/bash
CONFIG    := signoff/bomvar.toml
CORE_CONFIG := signoff/core.toml
BUFFER_CONFIG := signoff/buffer.toml
CORNER    ?= tt
SEED      ?= 7
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
JOBS      ?=
SIGNOFF_J := $(if $(JOBS),-j $(JOBS))
export PDK := ihp-sg13g2
export PDK_ROOT

CELLS     := bomvar_core bomvar_switch bomvar_bias bomvar_buffer bomvar_fine bomvar_slice
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
XSCHEM    := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
PIP       := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore

# make sim CORNER=slow runs both slow corners, fast both fast ones; a corner's own name runs it alone.
corners_slow := slow_cold,slow_hot
corners_fast := fast_cold,fast_hot
SIM_CORNERS   = $(or $(corners_$(CORNER)),$(CORNER))

.PHONY: all python-deps netlists codes sim mc unit stability kick test pytest logic logic-run \
        logic-synth logic-flow vectors signoff pending layout lvs pex model plots word clean

all: netlists

# What the reduction tools and the tests import, at the pinned versions. pip leaves a package
# that is already at its pin alone, so this costs a second when nothing is missing.
python-deps:
	@$(PIP) -r requirements.txt || { echo "make: could not install requirements.txt into $(PYTHON)" >&2; exit 1; }

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@" >&2; exit 1; }

build/netlist/bomvar_core.spice: xschem/bomvar_slice.sch xschem/bomvar_slice.sym

# The main job: S21, phase, S11 and S22 per code at the typical corner, as a table.
codes: python-deps netlists layout
	signoff sim $(CONFIG) codes --corner tt $(SIGNOFF_J)
	$(PYTHON) python/reduce.py codes --summary --dir build/signoff/bomvar.sim.codes/spec/codes/tt

# The gain word: the 36 settings' S21, phase, S11 and S22 at a corner (one corner's name), as a
# table, then the word's row figures. The whole macro's run of the 36 settings is the model
# bench's (benches/model/macro.sp), which also serves the model's comparison.
word: python-deps netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) $(SIGNOFF_J)
	$(PYTHON) python/reduce.py word --summary --dir build/signoff/bomvar.sim.model/spec/model/$(CORNER)

# .sp and .noise over all codes at a corner (slow, fast, tt or one corner's name).
sim: python-deps netlists layout
	signoff sim $(CONFIG) codes noise --corner $(SIM_CORNERS) $(SIGNOFF_J)

# Fixed-seed mismatch of the gain steps: 30 samples at tt; SEED picks the draw.
mc: python-deps netlists layout
	signoff sim $(CONFIG) steps --corner tt --seed $(SEED) $(SIGNOFF_J)

unit stability kick: python-deps netlists layout
	signoff sim $(CONFIG) $@ --corner $(SIM_CORNERS) $(SIGNOFF_J)

# The datasheet's plots (doc/datasheet.md, 5), drawn by python/plots.py from runs at tt: S21
# magnitude and phase from 18 to 30 GHz per code (the plots bench, benches/plot_s21.sp, into
# doc/s21.png), the code changes (the codechange bench, into doc/codechange.png), the gain
# word (the model bench's whole-macro run, into doc/word.png) and the layout's picture (doc/layout.png). matplotlib is not on the machine: this installs it at its pin.
MATPLOTLIB := matplotlib==3.11.2
PLOTS_RUN  := build/signoff/bomvar.sim.plots+codechange+model/spec

plots: PNG = doc/layout.png
plots: python-deps netlists layout
	@$(PIP) $(MATPLOTLIB) || { echo "make: could not install $(MATPLOTLIB) into $(PYTHON)" >&2; exit 1; }
	signoff sim $(CONFIG) plots codechange model --corner tt $(SIGNOFF_J)
	$(PYTHON) python/plots.py --dir $(PLOTS_RUN)/plots/tt --out doc/s21.png \
	  --run "signoff sim, plots bench, tt, extracted core" \
	  --codechange $(PLOTS_RUN)/codechange/tt --codechange-out doc/codechange.png \
	  --codechange-run "signoff sim, codechange bench, tt, extracted core" \
	  --word $(PLOTS_RUN)/model/tt --word-out doc/word.png \
	  --word-run "signoff sim, model bench's whole-macro run, tt, extracted core"

# The sequencer's RTL bench (Icarus) and its synthesis check (Yosys). Run from make alone, the
# logic bench works in build/logic; run by signoff, which sets $SIGNOFF_DIR to the bench's run
# folder, it compiles and writes only there, so that two runs at once share no file.
LOGIC_DIR := $(or $(SIGNOFF_DIR),build/logic)
LOGIC_VVP := $(LOGIC_DIR)/tb_bomvar_seq.vvp

$(sort build/logic/tb_bomvar_seq.vvp $(LOGIC_VVP)): logic/bomvar_seq.sv logic/tb_bomvar_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# The logic bench as signoff runs it (bench logic): it prints the bench's figure, failures = N,
# which the logic_failures row judges, and writes the code table that the RTL gives into
# $(LOGIC_DIR)/codes.spice. The [[rebuilt]] entry compares spice/codes.spice with
# build/logic/codes.spice, which make signoff writes by running this target first, without
# $SIGNOFF_DIR. It
# fails only if the bench could not run: no failure count, or no table.
logic-run: $(LOGIC_VVP)
	@rm -f $(LOGIC_DIR)/codes.spice.new
	@set -o pipefail; vvp -n $< +vectors=$(LOGIC_DIR)/codes.spice.new | tee $(LOGIC_DIR)/tb_bomvar_seq.log
	@tail -n 1 $(LOGIC_DIR)/tb_bomvar_seq.log | grep -qE '^failures = [0-9]+$$' || { echo "the logic bench printed no failure count" >&2; exit 1; }
	@test -s $(LOGIC_DIR)/codes.spice.new || { echo "the logic bench wrote no code table" >&2; exit 1; }
	@mv $(LOGIC_DIR)/codes.spice.new $(LOGIC_DIR)/codes.spice

logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang logic/bomvar_seq.sv; synth -top bomvar_seq; check -assert; stat"

# The sequencer's OpenROAD flow (bench flow): the stock flow at $(FLOW_HOME) into
# $SIGNOFF_DIR/flow when signoff runs it (build/logic/flow from make alone), then the routed
# block's timing at each library corner alone; prints its figures as name = number and fails,
# printing none, if the flow or a report could not be read.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

logic-flow:
	@logic/flow/run.sh

# Yosys, then the Icarus bench and the flow as signoff runs them (benches logic and flow), judged
# on the rows logic_failures, setup_slack_slow/fast, hold_slack_slow/fast and route_violations:
# signoff prints each figure and names any row that misses its limit. Fails if a bench could not
# run or a row is missed.
logic: logic-synth
	@signoff sim $(CONFIG) logic flow $(SIGNOFF_J); status=$$?; \
	if [ $$status -eq 0 ]; then echo "make logic: every logic row met (not a sign-off: signoff run is)"; \
	else echo "make logic: a row above was missed or a bench could not run" >&2; fi; exit $$status

# spice/codes.spice is written by the RTL bench: the code-to-enable map the benches use.
vectors: build/logic/tb_bomvar_seq.vvp
	vvp -n $< +vectors=spice/codes.spice > build/logic/vectors.log

# pytest's exit 5 (it collected no tests) is a failure here, not a pass.
pytest: python-deps
	$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests: that is a failure" >&2; exit 1; fi; exit $$status

SHOW_PENDING := echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

pending:
	@$(SHOW_PENDING)

# The sign-off of the drawn core and of the drawn buffer alone (DRC, LVS, extraction, each one's row)
# and of the macro, then
# the pending list, whatever the verdicts. logic-run, run here without $SIGNOFF_DIR, writes the
# RTL's code table into build/logic/codes.spice first, for the rebuilt check, which reads it
# there whether or not the logic bench runs (--only rebuilt).
# (No recursive make on this line: make -n would run it.)
signoff: python-deps netlists logic-run layout
	signoff run $(CORE_CONFIG) $(SIGNOFF_J); core=$$?; \
	signoff run $(BUFFER_CONFIG) $(SIGNOFF_J); buffer=$$?; \
	signoff run $(CONFIG) $(SIGNOFF_J); status=$$?; $(SHOW_PENDING); \
	if [ $$core -ne 0 ]; then exit $$core; fi; if [ $$buffer -ne 0 ]; then exit $$buffer; fi; exit $$status

# Everything CI runs (the front page, README.md, 4).
test: netlists pytest logic-synth signoff

# The drawn core and buffer: the KLayout scripts draw build/layout/bomvar_core.gds and
# bomvar_buffer.gds with the kit's PCells and write their lines' series R and L into
# build/layout/bomvar_wiring.spice and bomvar_buffer_wiring.spice; the benches include the
# committed copies in layout/, which the [[rebuilt]] entries of signoff/core.toml and
# signoff/buffer.toml hold equal to the ones just built (after a layout change: cp
# build/layout/*wiring.spice layout/).
# PNG=doc/layout.png
# also renders the layout's picture. lvs runs signoff's DRC and LVS on it (signoff/core.toml);
# pex adds the extraction whose netlist the core's rows simulate (build/extracted by signoff).
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PNG          ?=
export PDK_ROOT

# (two seconds, so it always runs: PNG takes effect however new the GDS is)
# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names, so two KLayout runs at once (signoff's fault copies) spoil each other's: each run gets a
# folder of its own. A run that writes no GDS fails here, and leaves no older one behind.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/bomvar_core.gds build/layout/bomvar_wiring.spice build/layout/bomvar_buffer.gds \
	  build/layout/bomvar_buffer_wiring.spice
	@tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/bomvar_core.py -rd out=build/layout/bomvar_core.gds \
	  -rd wiring=build/layout/bomvar_wiring.spice $(if $(PNG),-rd png=$(PNG)) && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/bomvar_buffer.py -rd out=build/layout/bomvar_buffer.gds \
	  -rd wiring=build/layout/bomvar_buffer_wiring.spice && \
	test -s build/layout/bomvar_core.gds && test -s build/layout/bomvar_wiring.spice && test -s build/layout/bomvar_buffer.gds && \
	test -s build/layout/bomvar_buffer_wiring.spice || \
	  { echo "make layout: KLayout wrote no build/layout/bomvar_core.gds, bomvar_wiring.spice, bomvar_buffer.gds or bomvar_buffer_wiring.spice" >&2; exit 1; }

lvs: layout netlists
	signoff run $(CORE_CONFIG) --only drc,lvs

pex: layout netlists
	signoff run $(CORE_CONFIG) --only drc,lvs,pex
	signoff extract $(CORE_CONFIG) bomvar_core

# The Verilog-A model (model/bomvar.va) against the transistors: the model bench fits it from
# block runs at the corner, compiles it with OpenVAF (into the run folder under build/), runs it
# and the whole macro, and prints s21_err_db and p1db_in_dbm; then its table per gain setting,
# the 36 of the word (model and transistors' S21 and phase, their difference). CORNER as for make sim: slow and fast run
# both of their corners, tt or a corner's name that one alone (bomvar design, 7).
comma := ,
model: python-deps netlists layout
	signoff sim $(CONFIG) model --corner $(SIM_CORNERS) $(SIGNOFF_J)
	@for c in $(subst $(comma), ,$(SIM_CORNERS)); do \
	  cat build/signoff/bomvar.sim.model/spec/model/$$c/model_table.txt || exit 1; done

clean:
	rm -rf build
