# bomvar: 24 GHz variable-gain LNA macro on IHP SG13G2, datasheet

## 1. Overview

bomvar is a variable-gain LNA hard macro for a radar imaging sensor chip on IHP SG13G2:
50 ohm single-ended in, 100 ohm differential out, six gain codes 3 dB apart, with the S21
phase held within 8 degrees over the codes so that an array's beam does not steer when its
gain changes.

Each of the steering array's 28 unit slices a side has a signal cascode and a dump cascode of
equal size, driven by complementary bases, so every emitter node always sees one conducting
device and its capacitance does not move with the code. What does move, the collector line's
capacitance, is cancelled in part by a junction per slice that appears when the slice is
dumped. The blocks, ports, bit map, budgets and layout are set out in the design document,
bomvar design (docs/design.md).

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
 code, strobe --> [logic/bomvar_seq.sv] --> sig_en[4:0], dump_en[4:0]
```

## 2. Set-up and test

On a fresh machine, from a fresh clone, these two commands do all the set-up themselves
(make installs the pinned Python packages of requirements.txt into `$(PYTHON)`, python3
unless set, and netlists the xschem cells into build/netlist):

    make codes      # S21, phase and S11 per code at the typical corner, as a table
    make test       # pytest, the logic synthesis check, the core's and the macro's sign-off, then the pending list

`make test` is the test command that CI (.ci/run) runs. The other user commands are listed
in the table below; `JOBS=N` limits signoff to N cores in any of them.

| command | what it does |
|---|---|
| `make sim CORNER=slow` | codes and noise at slow_cold and slow_hot (`fast`, `tt` or a corner's name also work) |
| `make mc SEED=7` | the 30-sample mismatch run of the gain steps, with that draw |
| `make logic` | the Icarus bench and Yosys; it stops with a message, since the OpenROAD flow is not built yet |
| `make vectors` | writes spice/codes.spice, the code table, from the RTL |
| `make layout` | draws the core (build/layout/bomvar_core.gds) and writes its lines' R and L; `PNG=docs/layout.png` also renders its picture |
| `make lvs`, `make pex` | signoff's DRC and LVS of the drawn core (signoff/core.toml), and its extraction |
| `make model` | stops with a message: the Verilog-A model is not built yet (signoff/pending, model) |

## 3. Tools it needs

The project needs the tools below: CI installs the Debian packages, make installs the Python
packages, and the rest come with the machine.

| tool | what for |
|---|---|
| `signoff` | the project's sign-off (signoff/bomvar.toml). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the pending list, signoff/pending, which `make test` prints |
| ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` | every bench |
| xschem | the leaf cells' netlists |
| Icarus Verilog, Yosys (with read_slang) | the sequencer's bench and synthesis check |
| KLayout (with the kit's PCells), Magic, netgen | the drawn core; signoff runs the kit's DRC, Magic's extraction and netgen's LVS |
| GNU make, Python 3 with pip | the build; numpy, scikit-rf and pytest at the versions in requirements.txt |

## 4. Blocks

The macro's blocks and the files that hold them:

| block | where | what |
|---|---|---|
| bomvar_core | xschem/bomvar_core.sch, bomvar_slice.sch; layout/bomvar_core.py | input stage and steering array, the drawn core: every bench simulates its extraction, with its lines' series R and L (layout/bomvar_wiring.spice) |
| bomvar_switch | xschem/bomvar_switch.sch | level shifters and sg13_hv PMOS selectors; keeps a dump base on whenever its signal base is off |
| bomvar_bias | xschem/bomvar_bias.sch | iref mirror: input bias, vb_on, vb_off, buffer bias |
| bomvar_buffer | xschem/bomvar_buffer.sch | emitter followers, 1.5 mA a side, MIM DC blocks |
| passives | spice/passives.spice | balun with centre tap, Le pair, load spirals (lumped, Q = 10, not drawn) |
| top | spice/bomvar.spice | the macro: rfin outp outn vdd vddd gnd iref sig_en[4:0] dump_en[4:0] |
| sequencer | logic/bomvar_seq.sv | latches the code on a strobe, decodes it (make-before-break to come) |

The bit map is the same for sig_en, dump_en, sb and db: bit 0 = 8 units, bit 1 = 6, bit 2 =
4, bit 3 = 3, bit 4 = 2. Code k (0 = maximum gain) puts bits 0 to k-1 on the dump path; code
5 dumps all five (bomvar design, 3). The RTL writes this map into spice/codes.spice, which
every bench uses, and signoff's rebuilt check compares the committed table with the one the
RTL gives.

## 5. Results

Every row below is from one run of `.ci/run` (`make test`: the core's and the macro's
sign-off) in a fresh clone with an empty HOME on 2026-12-22, with the core drawn: every bench
simulates the extracted core with its lines' series R and L at its ports, and the switch, bias
and buffer cells from their schematics (signoff's own table says "met on the schematic" while
any cell is undrawn). The whole table is made again by `signoff run signoff/bomvar.toml`
(build/signoff/bomvar/spec/table.md and values.csv); rows not met, or not built yet, are in
signoff/pending. In the table, "tt" is the typical corner's figure and "worst" the worst of
the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) and where it fell; the step
sigmas are over 30 fixed-seed mismatch samples.

| row | limit | tt | worst (corner) |
|---|---|---|---|
| S21 at code 0 | >= 10 dB | 17.29 dB | 14.87 dB (slow_hot) |
| smallest step | 2.5 to 3.5 dB | 2.92 dB | 2.86 dB (fast_cold) |
| largest step | 2.5 to 3.5 dB | 3.16 dB | 3.25 dB (slow_hot) |
| range, code 0 less code 5 | 14 to 16 dB | 15.18 dB | 14.79 / 15.51 dB (fast_cold / slow_hot) |
| S21 phase spread over the codes | <= 8 deg | 4.18 deg | 4.18 deg (tt) |
| S11, worst code | <= -7 dB | -23.6 dB | -17.3 dB (fast_cold) |
| NF at code 0 | <= 5.5 dB | 3.53 dB | 5.01 dB (slow_hot) |
| step sigma, worst of the five steps | <= 0.2 dB | 0.041 dB | 0.044 dB (slow_hot) |
| supply power (tt only) | <= 22 mW | 19.5 mW | |
| model S21 error | <= 0.5 dB | not built | |
| input P1dB (stretch) | >= -20 dBm | not built | |
| K, 0.1 to 100 GHz | >= 1 | 200 | 200 (tt) |
| mu, 0.1 to 100 GHz | >= 1 | 1.0016 | 1.0011 (fast_cold), at 0.1 GHz, set by the DC blocks |
| sequencer bench failures | 0 | 0 | |
| sequencer flow: slack, violations | >= 0 ns; 0 | not built | |
| one slice's on minus off output capacitance (project row) | within 0.15 fF | -0.057 fF | -0.094 fF (fast_cold) |
| iref pin's headroom under vdd (project row) | >= 0.3 V | 0.68 V | 0.55 V (slow_cold) |
| kick ring-down, late over early, every code (project row) | <= 0.1 | 2.9e-3 | 3.9e-3 (fast_hot) |
| switch cell: nets off their rail; static current (project rows) | 0; <= 30 uA | 0; 7.2 uA | 0; 11.2 uA (fast_cold) |
| power-up at slow_cold: input Vce; segments off their path (project rows) | >= 0.4 V; 0 | | 0.50 V; 0 |
| the core alone: gain phase spread over the codes (signoff/core.toml) | <= 4 deg | 3.49 deg | 3.70 deg (slow_hot) |

The drawn core (signoff/core.toml, SIGNOFF PASS): DRC clean, LVS matched, 34,807 um2, the
planted crossed-bases fault caught by LVS. The macro (SIGNOFF OPEN): everything failing is on
signoff/pending, the model and flow rows, which are not built; its planted fault (segment 2's
bases swapped in the drawing) is caught by the step rows. CI time: `.ci/run` took 10 min 31 s, 11 min 15 s and, on the last commit, 10 min 45 s
on 8 cores, about 70 CPU-minutes in all, so about 35 to 40 minutes on a 2-core machine.

## 6. Layout of the project

The project's folders:

| folder | what |
|---|---|
| xschem/ | the leaf cells |
| spice/ | the levels above, the passives, the generated code table |
| benches/ | the ngspice decks |
| python/ | the reduction tools (bomvar_rf, reduce.py) |
| tests/ | pytest; inputs in tests/cases/, planted faults in tests/faults/ |
| logic/ | the sequencer's SystemVerilog and its bench |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| layout/ | the core's KLayout script, its bench, and the generated wiring netlist |
| docs/ | the design document, the review table, the failure notes, the layout's picture |

model/ is not built yet (signoff/pending).
