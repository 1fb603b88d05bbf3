# ------------------------------------------------------------------------------
# bomvar: the build, the benches and the sign-off (make codes, make test; the front page, README.md, 4)
# ------------------------------------------------------------------------------
# Netlists come from the xschem leaf cells into build/netlist, and the drawn core from its script
# into build/layout (make layout), before every simulation; each runs through signoff
# (signoff/bomvar.toml), which supplies the kit's models, the corner and the cells, and extracts
# the core.
# Before its first Python step make gives the project its own virtual environment, build/venv,
# made from $(PYTHON) (python3 unless set; packages it already holds at their pins are used, not
# fetched again) and installs requirements.txt into it; its bin comes first on PATH for every
# step make and signoff run, so python3 in a bench's post step is the project's, whatever
# python3 the shell has (doc/design.md, 6). JOBS=N limits every signoff call to N cores
# (default: all the process may use). CORNER and SEED are checked before anything runs or is
# deleted: a bad one stops make with one line and exit 2.

SHELL     := /bin/bash
CONFIG    := signoff/bomvar.toml
CORE_CONFIG := signoff/core.toml
BUFFER_CONFIG := signoff/buffer.toml
BIAS_CONFIG := signoff/bias.toml
SWITCH_CONFIG := signoff/switch.toml
FINE_CONFIG := signoff/fine.toml
CORNER    ?= tt
SEED      ?=
PYTHON    ?= python3
VENV      := build/venv
PY        := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PDK_ROOT  ?= /opt/pdk
JOBS      ?=
SIGNOFF_J := $(if $(JOBS),-j $(JOBS))
export PDK := ihp-sg13g2
export PDK_ROOT

CELLS     := bomvar_core bomvar_switch bomvar_bias bomvar_buffer bomvar_fine bomvar_slice
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
XSCHEM    := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
PIP       := $(PY) -m pip install -q --disable-pip-version-check

# make sim CORNER=slow runs both slow corners, fast both fast ones; a corner's own name runs it alone.
corners_slow := slow_cold,slow_hot
corners_fast := fast_cold,fast_hot
SIM_CORNERS   = $(or $(corners_$(CORNER)),$(CORNER))
comma := ,

# The corners of the specification (the locked signoff/bomvar.limits.toml), read once. A target
# that takes CORNER or SEED checks it here, when make reads this file, so that a bad value
# stops make before signoff empties a folder or the layout is redrawn.
CORNERS := $(shell awk '/^\[\[corner\]\]/ {c = 1; next} c && /^name *=/ {gsub(/^name *= *"|".*$$/, ""); print; c = 0}' signoff/bomvar.limits.toml)
ifeq ($(CORNERS),)
  $(error make: no corners read from signoff/bomvar.limits.toml)
endif
ifneq ($(filter sim word model unit stability kick touchstone,$(MAKECMDGOALS)),)
  ifneq ($(words $(CORNER)),1)
    $(error make: CORNER='$(CORNER)' is not a corner: use one of $(CORNERS), or slow or fast)
  endif
  ifeq ($(filter $(CORNER),$(CORNERS) slow fast),)
    $(error make: CORNER=$(CORNER) is not a corner: use one of $(CORNERS), or slow or fast)
  endif
endif
ifneq ($(filter touchstone,$(MAKECMDGOALS)),)
  ifeq ($(filter $(CORNER),$(CORNERS)),)
    $(error make: touchstone takes one corner: CORNER=$(CORNER) is not one of $(CORNERS))
  endif
endif
digitless = $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(1)))))))))))
ifneq ($(filter mc,$(MAKECMDGOALS)),)
  ifneq ($(SEED),)
    ifneq ($(words $(SEED))$(call digitless,$(SEED)),1)
      $(error make: SEED='$(SEED)' is not a non-negative integer: give one, or no SEED for the sign-off's own draw)
    endif
  endif
endif

.PHONY: all python-deps netlists codes sim mc unit stability kick test pytest logic logic-run \
        logic-synth logic-flow vectors signoff pending layout lvs pex model plots word touchstone clean

all: netlists

# What the reduction tools and the tests import, at the pinned versions, in the project's own
# virtual environment (made once from $(PYTHON); remade by make clean).
python-deps: $(VENV)/requirements.ok

$(VENV)/requirements.ok: requirements.txt
	@test -x $(PY) || $(PYTHON) -m venv --system-site-packages $(VENV) || \
	  { echo "make: could not make a virtual environment in $(VENV) from $(PYTHON) (on Debian: apt install python3-venv)" >&2; exit 1; }
	@$(PIP) -r requirements.txt || { echo "make: could not install requirements.txt into $(VENV)" >&2; exit 1; }
	@touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@" >&2; exit 1; }

build/netlist/bomvar_core.spice: xschem/bomvar_slice.sch xschem/bomvar_slice.sym

# The main job: S21, phase, S11 and S22 per code at the typical corner, as a table.
codes: python-deps netlists layout
	signoff sim $(CONFIG) codes --corner tt $(SIGNOFF_J)
	$(PY) python/reduce.py codes --summary --dir build/signoff/bomvar.sim.codes/spec/codes/tt

# Touchstone 2.0 files at CORNER (one corner's name), one a gain code at fine 0, from the codes
# bench's run: build/touchstone/bomvar_CORNER_cK.s2p, 18 to 30 GHz, port 1 rfin at 50 ohm,
# port 2 outp to outn at 100 ohm.
touchstone: python-deps netlists layout
	signoff sim $(CONFIG) codes --corner $(CORNER) $(SIGNOFF_J)
	$(PY) python/touchstone.py --dir build/signoff/bomvar.sim.codes/spec/codes/$(CORNER) --corner $(CORNER) \
	  --out build/touchstone

# The gain word: the 36 settings' S21, phase, S11 and S22 at CORNER (as for make sim), as a
# table a corner, then the word's row figures. The whole macro's run of the 36 settings is the
# model bench's (benches/model/macro.sp), which also serves the model's comparison.
word: python-deps netlists layout
	signoff sim $(CONFIG) model --corner $(SIM_CORNERS) $(SIGNOFF_J)
	@for c in $(subst $(comma), ,$(SIM_CORNERS)); do echo "== the gain word at $$c"; \
	  $(PY) python/reduce.py word --summary --dir build/signoff/bomvar.sim.model/spec/model/$$c || exit 1; done

# .sp and .noise over all codes at a corner (slow, fast, tt or one corner's name), then the
# codes table at each corner, as make codes prints it at tt.
sim: python-deps netlists layout
	signoff sim $(CONFIG) codes noise --corner $(SIM_CORNERS) $(SIGNOFF_J)
	@for c in $(subst $(comma), ,$(SIM_CORNERS)); do echo "== the codes at $$c"; \
	  $(PY) python/reduce.py codes --summary --dir build/signoff/bomvar.sim.codes+noise/spec/codes/$$c || exit 1; done
	@echo "NF: nf_db with the spirals as drawn, nf_db_llo and nf_db_lhi with every spiral's L and own C 10 % low and high"

# Fixed-seed mismatch of the gain steps: 30 samples at tt. Without SEED, the sign-off's own
# draw; SEED=N another draw.
mc: python-deps netlists layout
	signoff sim $(CONFIG) steps --corner tt $(if $(SEED),--seed $(SEED)) $(SIGNOFF_J)
	@echo "make mc: $(if $(SEED),the draw of SEED=$(SEED),the sign-off's own draw (no SEED)), 30 samples at tt"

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
	@$(PIP) $(MATPLOTLIB) || { echo "make: could not install $(MATPLOTLIB) into $(VENV)" >&2; exit 1; }
	signoff sim $(CONFIG) plots codechange model --corner tt $(SIGNOFF_J)
	$(PY) python/plots.py --dir $(PLOTS_RUN)/plots/tt --out doc/s21.png \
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
	$(PY) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests: that is a failure" >&2; exit 1; fi; exit $$status

SHOW_PENDING := echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

pending:
	@$(SHOW_PENDING)

# The sign-off of the drawn core, buffer, bias cell, switch cell and fine stage alone (DRC, LVS, extraction, each one's row)
# and of the macro, then
# the pending list, whatever the verdicts. logic-run, run here without $SIGNOFF_DIR, writes the
# RTL's code table into build/logic/codes.spice first, for the rebuilt check, which reads it
# there whether or not the logic bench runs (--only rebuilt).
# (No recursive make on this line: make -n would run it.)
signoff: python-deps netlists logic-run layout
	signoff run $(CORE_CONFIG) $(SIGNOFF_J); core=$$?; \
	signoff run $(BUFFER_CONFIG) $(SIGNOFF_J); buffer=$$?; \
	signoff run $(BIAS_CONFIG) $(SIGNOFF_J); bias=$$?; \
	signoff run $(SWITCH_CONFIG) $(SIGNOFF_J); switch=$$?; \
	signoff run $(FINE_CONFIG) $(SIGNOFF_J); fine=$$?; \
	signoff run $(CONFIG) $(SIGNOFF_J); status=$$?; $(SHOW_PENDING); \
	for s in $$core $$buffer $$bias $$switch $$fine; do if [ $$s -ne 0 ]; then exit $$s; fi; done; exit $$status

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
	  build/layout/bomvar_buffer_wiring.spice build/layout/bomvar_bias.gds build/layout/bomvar_switch.gds \
	  build/layout/bomvar_fine.gds build/layout/bomvar_fine_wiring.spice
	@tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/bomvar_core.py -rd out=build/layout/bomvar_core.gds \
	  -rd wiring=build/layout/bomvar_wiring.spice $(if $(PNG),-rd png=$(PNG)) && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/bomvar_buffer.py -rd out=build/layout/bomvar_buffer.gds \
	  -rd wiring=build/layout/bomvar_buffer_wiring.spice && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/bomvar_bias.py -rd out=build/layout/bomvar_bias.gds && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/bomvar_switch.py -rd out=build/layout/bomvar_switch.gds && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp $(KLAYOUT) -zz -r layout/bomvar_fine.py -rd out=build/layout/bomvar_fine.gds \
	  -rd wiring=build/layout/bomvar_fine_wiring.spice && \
	test -s build/layout/bomvar_core.gds && test -s build/layout/bomvar_wiring.spice && test -s build/layout/bomvar_buffer.gds && \
	test -s build/layout/bomvar_buffer_wiring.spice && test -s build/layout/bomvar_bias.gds && \
	test -s build/layout/bomvar_switch.gds && test -s build/layout/bomvar_fine.gds && \
	test -s build/layout/bomvar_fine_wiring.spice || \
	  { echo "make layout: KLayout wrote no build/layout/bomvar_core.gds, bomvar_wiring.spice, bomvar_buffer.gds, bomvar_buffer_wiring.spice, bomvar_bias.gds, bomvar_switch.gds, bomvar_fine.gds or bomvar_fine_wiring.spice" >&2; exit 1; }

lvs: layout netlists
	signoff run $(CORE_CONFIG) --only drc,lvs $(SIGNOFF_J)

pex: layout netlists
	signoff run $(CORE_CONFIG) --only drc,lvs,pex $(SIGNOFF_J)
	signoff extract $(CORE_CONFIG) bomvar_core $(SIGNOFF_J)

# The Verilog-A model (model/bomvar.va) against the transistors: the model bench fits it from
# block runs at the corner, compiles it with OpenVAF (into the run folder under build/), runs it
# and the whole macro, and prints s21_err_db and p1db_in_dbm; then its table per gain setting,
# the 36 of the word (model and transistors' S21 and phase, their difference). CORNER as for make sim: slow and fast run
# both of their corners, tt or a corner's name that one alone (bomvar design, 7).
model: python-deps netlists layout
	signoff sim $(CONFIG) model --corner $(SIM_CORNERS) $(SIGNOFF_J)
	@for c in $(subst $(comma), ,$(SIM_CORNERS)); do \
	  cat build/signoff/bomvar.sim.model/spec/model/$$c/model_table.txt || exit 1; done

clean:
	rm -rf build
