# bomvar: 24 GHz variable-gain LNA macro on IHP SG13G2

## 1. What it is

bomvar is a variable-gain low-noise amplifier hard macro for a radar imaging sensor chip on IHP
SG13G2: 50 ohm single-ended in, 100 ohm differential out, six gain codes 3 dB apart over 15 dB,
and an S21 phase held within 8 degrees over the codes, so that an array's beam does not steer
when its gain changes. Each unit slice of its steering array has a signal cascode and a dump
cascode of equal size on complementary bases, so no emitter node's capacitance moves with the
code; a synthesisable sequencer latches the code on a chirp-boundary strobe and moves the array
make-before-break, one segment at a time.

The datasheet (docs/datasheet.md) gives the ports, bit map, operating range, results, plots
and layout; bomvar design (docs/design.md) the design and the reasons for its sizes.

## 2. Block diagram

The macro's signal path and blocks:

```
                 vdd -- load L (Q=10) -----+-- cp -------- [bomvar_buffer] -- MIM -- outp
                                           |                                           > 100 ohm diff
 rfin -- C --[balun]-- inp -- 28 input units -- xp -- 28 x R_u -- signal cascode -- cp  (cn, outn alike)
 50 ohm      (Q=10)     ^        |                             \- dump cascode --- vdd
                  ct: vbias,     Le (Q=10)          segments of 8 6 4 3 2 units + 5 fixed
                  R + C          |
                                gnd
 sig_en, dump_en (vddd) --> [bomvar_switch: level shift, invariant, PMOS selectors] --> sb[i], db[i]
 iref --> [bomvar_bias] --> vbias (balun centre tap), vb_on, vb_off, vbuf (buffer sinks)
 code, strobe --> [bomvar_seq: latch, make-before-break] --> sig_en[4:0], dump_en[4:0]
```

## 3. Results

Every row is checked by signoff at every corner (tt, slow_cold, slow_hot, fast_cold,
fast_hot), on the extracted core with its lines' series R and L, the switch, bias and buffer
cells from their schematics; "worst" is the worst of the five corners and where it fell. The
datasheet (docs/datasheet.md, 5) has the same table with its notes, the code-change figures at
every corner and the plots; what is not met or not built is in signoff/pending.

<!-- results table: written by python/datasheet_table.py, not edited -->

The table below carries the figures of the CI run of 2026-12-22 (`.ci/run`, that is `make
test`, in a fresh clone with an empty HOME, the core drawn with its 12 um neutralising plates).
The rows of the Verilog-A model, of the sequencer's flow and of the code-change bench were not in
that run and read "not yet run"; the kick bench's reference tank was in it, but its figure was
not carried over. After the final CI run, `python3 python/datasheet_table.py --run "the CI run
of DATE"` writes this table (here and in the datasheet) from that run's
build/signoff/bomvar/spec/values.csv.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| S21 at code 0 | >= 10 dB | 17.29 dB | 14.87 dB (slow_hot) | met |
| smallest step | 2.5 to 3.5 dB | 2.92 dB | 2.86 dB (fast_cold) | met |
| largest step | 2.5 to 3.5 dB | 3.16 dB | 3.25 dB (slow_hot) | met |
| range, code 0 less code 5 | 14 to 16 dB | 15.18 dB | 14.79 / 15.51 dB (fast_cold / slow_hot) | met |
| S21 phase spread over the codes | <= 8 deg | 4.18 deg | 4.18 deg (tt) | met |
| S11, worst code | <= -7 dB | -23.6 dB | -17.3 dB (fast_cold) | met |
| NF at code 0 | <= 5.5 dB | 3.53 dB | 5.01 dB (slow_hot) | met |
| step sigma, worst of the five steps (30 samples) | <= 0.2 dB | 0.041 dB | 0.044 dB (slow_hot) | met |
| supply power | <= 22 mW | 19.5 mW | | met, at tt |
| model S21 error, worst code | <= 0.5 dB | not yet run | | not yet run |
| input P1dB at code 0 (stretch) | >= -20 dBm | not yet run | | not yet run |
| K, 0.1 to 100 GHz | >= 1 | 200 | 200 (tt) | met |
| mu, 0.1 to 100 GHz | >= 1 | 1.0016 | 1.0011 (fast_cold) | met |
| sequencer bench failures | <= 0 failures | 0 failures | | met, at tt |
| sequencer setup slack, worse of the slow and fast library | >= 0 ns | not yet run | | not yet run |
| sequencer hold slack, worse of the slow and fast library | >= 0 ns | not yet run | | not yet run |
| sequencer routing violations | <= 0 violations | not yet run | | not yet run |
| one slice's on minus off output capacitance | -0.15 to 0.15 fF | -0.057 fF | -0.094 fF (fast_cold) | met |
| iref pin's headroom under vdd | >= 0.3 V | 0.68 V | 0.55 V (slow_cold) | met |
| kick ring-down, late over early | <= 0.1 | 0.0029 | 0.0039 (fast_hot) | met |
| kick bench's reference tank | >= 0.9 | not carried over | | met |
| switch cell: base nets off their rail | <= 0 nets | 0 nets | 0 nets | met |
| switch cell: static vdd current | <= 30 uA | 7.2 uA | 11.2 uA (fast_cold) | met |
| power-up: input Vce | >= 0.4 V | | 0.50 V (slow_cold) | met, at slow_cold |
| power-up: segments off their dump path | <= 0 checks | | 0 checks (slow_cold) | met, at slow_cold |
| code change: gain settled to 0.1 dB | <= 300 ns | not yet run | | not yet run |
| code change: vb_on, vb_off excursion | <= 30 mV | not yet run | | not yet run |
| code change: input Vce | >= 0.4 V | not yet run | | not yet run |

<!-- end of the results table -->

## 4. Set-up and test

On a fresh machine, from a fresh clone, these two commands do all the set-up themselves: make
installs the pinned Python packages of requirements.txt into `$(PYTHON)` (python3 unless set),
netlists the xschem cells into build/netlist and draws the core into build/layout.

    make codes      # S21, phase and S11 per code at the typical corner, as a table
    make test       # pytest, the logic synthesis check, the core's and the macro's sign-off, then the pending list

`make test` is the test command that CI (.ci/run) runs.

## 5. Commands

The commands a user types, each from the project's root (`JOBS=N` limits signoff to N cores in
any of them):

| command | what it does |
|---|---|
| `make sim CORNER=slow` | .sp and .noise over all codes (the codes and noise benches) at slow_cold and slow_hot; `fast`, `tt` or one corner's name also work |
| `make codes` | S21, phase and S11 per code at tt, as a table |
| `make mc SEED=7` | the 30-sample fixed-seed mismatch run of the gain steps at tt, with that draw |
| `make layout lvs pex` | draws the core (build/layout/bomvar_core.gds) and its lines' R and L; signoff's DRC and LVS of it (signoff/core.toml); its capacitance extraction, which every bench simulates |
| `make model` | the model bench at CORNER (tt by default): fits the Verilog-A model (model/bomvar.va) from block runs, compiles it with OpenVAF, compares it with the transistors (S21 error per code, input P1dB) and prints its table per code |
| `make logic` | Yosys, then the sequencer's Icarus bench and its OpenROAD flow through signoff (benches logic and flow), judged on the logic rows |
| `make plots` | the datasheet's plots (docs/s21.png, docs/codechange.png, docs/layout.png) from runs at tt; installs matplotlib at its pin |
| `make vectors` | writes spice/codes.spice, the code table that every bench uses, from the RTL |
| `make test` | everything CI runs (section 4) |

## 6. Tools it needs

The project needs the tools below: CI installs the Debian packages, make installs the Python
packages, and the rest come with the machine.

| tool | what for |
|---|---|
| `signoff` | the project's sign-off (signoff/bomvar.toml, signoff/core.toml). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list, signoff/pending, which `make test` prints; SIGNOFF FAIL that something failing is not |
| ngspice 45 (with XSPICE's d_cosim) and the IHP SG13G2 kit under `$PDK_ROOT` | every bench; the code-change bench runs the sequencer's RTL inside ngspice |
| xschem | the leaf cells' netlists |
| Icarus Verilog, Yosys (with read_slang), OpenROAD (the stock flow) | the sequencer's bench, synthesis check and flow |
| KLayout (with the kit's PCells), Magic, netgen | the drawn core; signoff runs the kit's DRC, Magic's extraction and netgen's LVS |
| OpenVAF | the Verilog-A model |
| GNU make, Python 3 with pip | the build; numpy, scikit-rf and pytest at the versions in requirements.txt; matplotlib for `make plots` |

## 7. Documents and folders

The documents:

| document | what |
|---|---|
| docs/datasheet.md | the datasheet: description, block diagram, ports and bit map, operating range, results, code changes, layout, what is not met |
| docs/design.md | bomvar design: blocks, ports, bit map, budgets, layout, files, model, sequencer, code-change transient |
| docs/review.md | the review table: each finding of the design reviews and the test or run that guards it |
| docs/failures.md | the design failures met, each with its cause and fix |

The project's folders:

| folder | what |
|---|---|
| xschem/ | the leaf cells |
| spice/ | the levels above, the passives, the generated code table |
| benches/ | the ngspice decks |
| python/ | the reduction tools (bomvar_rf, reduce.py), the plots and the datasheet's table |
| tests/ | pytest; inputs in tests/cases/, planted faults in tests/faults/ |
| logic/ | the sequencer's SystemVerilog, its bench, its d_cosim wrapper and its flow |
| model/ | the Verilog-A model |
| signoff/ | the configurations, the copy of the locked limits, the pending list |
| layout/ | the core's KLayout script, its bench, and the generated wiring netlist |
| docs/ | the documents above and the plots |
