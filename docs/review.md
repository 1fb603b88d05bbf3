# bomvar: review table

The findings of the design review (R1 to R9, one round, by reading), of the second review of
the design (cases 1 to 3) and of the review of the first cut (F1 to F11), each with the test
or run that guards it and whether that guard is built. "Built" means that the bench or test
exists in this tree and runs in `make test`; its figures, and whether they meet their limits,
are in signoff's report and in signoff/pending, and are filled in here from the final run.
"Not yet" means the guard below is the one set for the finding and is not in this tree.

## 1. The design review

The design review's findings, R1 to R9:

| id | finding (short) | guard | built |
|---|---|---|---|
| R1 | The output node's capacitance moves with the code (an on signal cascode adds about 0.2 fF) | unit bench, `unit.dc_unit_ff`, project row unit_dc (within 0.15 fF) at every corner; codes bench `phase_spread_deg` at every corner, on the extracted core. Compensation: an npn13G2 junction (Nx=1) per half slice from the collector line to db (docs/failures.md, 2 and 17); neutralising plates in the drawing (30 to 34) | yes; figures in the datasheet, 5 |
| R2 | The ballast raises the input devices' collector load (Miller) | R_u at 1 V_T (173 ohm, 28 mV); steps bench (sigma rows), noise bench (nf), codes bench (s11) | yes |
| R3 | Q resistors must not bias the input pair at DC | spice/passives.spice: loss as parallel R, DC resistance only in series; power bench prints each side's input current (`input_p_a`, `input_n_a`); tests/test_passives.py checks the models at DC and 24 GHz | yes |
| R4 | Grounded 50 ohm output ports pull the followers at DC; scikit-rf pairs ports 0 and 1 | floating 100 ohm port in every bench; MIM DC blocks in bomvar_buffer; tests/test_mixed_mode.py (outp, outn, rfin against the wrong order) and tests/test_swapped_ports.py | yes |
| R5 | Reset state contradicts the switch default | logic bench: reset gives code 5, invariant checked every cycle including reset (`logic.failures`) | yes: the make-before-break sequencer and its bench (bomvar design, 8) |
| R6 | Unpowered logic leaves the steering undefined | switch cell enforces db at vb_on whenever sb is not, for every input state and vddd off: switch bench (`switch_faults`, `switch_idd_ua`); power-up bench of the whole macro at slow_cold, vdd first with vddd at 0 and vddd first (`powerup.vce_min_v`, `powerup.steering_faults`, project rows powerup_vce and powerup_steering) | yes; figures in the datasheet, 5 |
| R7 | Charge sharing on vb_on and vb_off at a code change | reservoirs of 20 times a switched base net in bomvar_bias; break-before-make selector drive in bomvar_switch; the make-before-break sequencer, one segment a slot of OVERLAP + 1 = 4 cycles (bomvar design, 8); the code-change bench (benches/switch_tran.sp, bench codechange): the sequencer's RTL run by Icarus inside ngspice (d_cosim) drives the whole macro, rails from the bias cell, through codes 5 to 0, 0 to 1, 1 to 0 and 0 to 5; project rows codechange_settle (`settle_ns` <= 300 ns), codechange_rail (`rail_dip_mv` <= 30 mV) and codechange_vce (`vce_min_v` >= 0.4 V) at every corner (bomvar design, 9) | yes: in CI at every corner, worst 236 ns (slow_hot), 13.7 mV and 0.493 V (slow_cold) (the datasheet, 5); the same bench on the earlier RTL, which swapped every segment on one edge, gave 52.7 mV and 0.473 V at slow_cold (docs/failures.md, 47) |
| R8 | Stability checked only in band, differential only | stability bench, 0.1 to 100 GHz, every code, differential and common mode, output common mode open, 25 ohm and shorted (`k_min`, `mu_min`, project rows >= 1); centre-tap series R + C in the balun model; base stoppers in the buffer | yes: worst K 200 (tt), worst mu 1.0011 (fast_cold, at 0.1 GHz, where the DC blocks put \|S22\| near 1) over the five corners, on the extracted core (the run of the datasheet, 5) |
| R9 | P1dB stretch row out of reach with a 1.5 mA buffer | model bench `p1db_in_dbm` (the stretch row p1db, printed, unmet), cross-checked by a 24 GHz transient of the whole macro at code 0 against the model's tones (bomvar design, 7); the buffer's current stays the specification's | yes: printed and unmet at every corner, -25.90 dBm at tt, -23.92 to -26.44 dBm over the corners, as R9 expected (the datasheet, 5); the transient gave -25.93 dBm at tt and -23.95 dBm at fast_hot, within 0.02 dB of the model (bomvar design, 7); on signoff/pending, p1db, out of reach by analysis |

## 2. The second review of the design

The second review's cases and what was run for each:

| case | finding (short) | what was run | outcome |
|---|---|---|---|
| 1 | No bit order between the sequencer's enables and the unequal segments | Read the blocks: the map is now stated once (bit 0 = 8 units, 1 = 6, 2 = 4, 3 = 3, 4 = 2; code k dumps bits 0 .. k-1) in bomvar design, 3, and in logic/bomvar_seq.sv, xschem/bomvar_core.sch and spice/bomvar.spice. The RTL bench writes spice/codes.spice from the enables the RTL outputs, and every SPICE bench drives the enables from it; signoff's rebuilt check compares the committed table with the one the RTL gives (the review of the first cut, F9) | held; fixed |
| 2 | K and mu at the ports cannot show an internal common-mode oscillation | kick bench (benches/kick.sp): 5 ps kicks into rfin and outp and a 5 mV vdd step; codes 0 and 5 with the output common mode open, at 25 ohm and shorted, codes 1 to 4 open and at 25 ohm (the terminations that rang longest), every corner; late over early peak-to-peak at the input bases, collectors and outputs, common and differential (project row ring <= 0.1, a lossless reference tank checks the integration) | held as a risk, not shown as a failure: no ringing at any code; figures in the datasheet, 5 |
| 3 | C-only extraction leaves out wiring inductance comparable to the load | layout/bomvar_core.py writes the lines' series R and L from drawn length and width (layout/bomvar_wiring.spice, generated, held equal to the build by signoff/core.toml's rebuilt check); spice/bomvar.spice puts them at the core's ports in every bench (one R and L per port, since the extraction is one net a line); a per-column ladder against it, run outside CI | built: the lumped form in CI; the per-column ladder, run outside CI, moves every step by 0.012 dB at most, the range by 0.017 dB and the phase spread by 0.12 deg with the column order set from a column scan (docs/failures.md, 40) |

## 3. The review of the first cut

The review of the first cut's findings, F1 to F11, each with its guard and whether it is built.

| id | finding (short) | guard | built |
|---|---|---|---|
| F1 | The reference pin sits two Vbe up: fed from a PMOS mirror at vdd, the macro does not bias at slow_cold | a bias row on the pin's headroom (vdd less v(iref)) at every corner; the benches feed iref from a kit sg13_hv_pmos mirror at vdd; the power bench prints each side's input current | yes: bomvar_bias puts the pin at one Vbe (a PMOS-mirror helper loop feeds the bases from vdd); project row iref_headroom (>= 0.3 V), power bench `iref_headroom_v`, `input_p_a`, `input_n_a`; figures in the datasheet, 5 |
| F2 | The load tank is centred below 24 GHz at slow corners (code-0 peak 22.2 GHz at slow_hot) | the codes bench prints code 0's peak frequency from a wide sweep; every row on the extracted core | yes: codes bench `c0_peak_ghz` (14 to 34 GHz sweep); every bench simulates the extracted core; the load retuned for the drawn line (bomvar design, 1, tuning) |
| F3 | The compensation junctions are half the collector line and cost tuning range | unit bench (`unit.dc_unit_ff`, row unit_dc); codes bench `phase_spread_deg` at every corner, extracted | yes: npn13G2 Nx=1 (four-terminal, selft=0, no current); unit bench inside the real array, lines driven differentially (docs/failures.md, 38) |
| F4 | Estimated wire loads only on the core's collector and shared nodes | an estimated load on every long net of every cell until it is drawn; every row | yes: switch outputs, buffer input and output, bias rails carry estimates; the core's are gone, replaced by its extraction |
| F5 | Plain R and C inside the macro follow no corner or mismatch; the spirals have no capacitance | kit devices (cap_cmim, rppd, rhigh) and a spiral's own capacitance; every row | yes: spice/passives.spice (cap_cmim, rsil; the load's rppd removed in the retune), each spiral with its own capacitance; tests/test_passives.py |
| F6 | Benches with ideal stand-ins around the block (switch and unit benches) | switch and unit benches with rails from the bias cell, enables through real drivers, base nets loaded by the core | yes: switch bench (rails from bomvar_bias, sg13g2_buf_2-sized drivers, base nets loaded by the core); unit bench inside the real array |
| F7 | Every operating point needs dynamic gmin stepping; CI about 80 min on 2 cores | CI time on 8 cores and on 2 (.ci/run within 30 minutes on 8) | in part: a switch cell of 24 MOS a segment (was 42) and options; a steps sample takes about 10 s of CPU (was 20.5 s on this machine, 34 to 54 s in CI), but every operating point still takes one gmin stepping: out of reach after three recorded attempts (docs/failures.md, 19 and 41; signoff/pending, op-direct); CI time in the datasheet, 5 |
| F8 | Worst-of picks untested; stability and kick reductions without known answers or garbled inputs; two tests assert nothing | pytest: tests/test_worst_of.py (S11 over the codes, smallest and largest step, phase spread, with unequal values rising, falling and with the worst inside); tests/test_stability.py (K and mu known answers, the worst point first, last and inside, the kick's worst ratio and tank, garbled and missing files); the two swapped-port tests now assert the figures they pass, and tests/test_every_test_asserts.py finds any test function without an assertion. Each of the four mutations named (s11_max from the last code, step_max from the last step, k_min as a max, the kick's worst as a min) fails at least two tests on a scratch copy | yes |
| F9 | The project judged what signoff judges: the Makefile grepped 'failures = 0' and diffed the generated table | the locked row logic_failures judges the bench's `failures`; `make logic-run` fails only when the bench could not run; a [[rebuilt]] entry in signoff/bomvar.toml compares spice/codes.spice with the table the RTL writes (build/logic/codes.spice); `signoff run signoff/bomvar.toml --only rebuilt,lock` | yes |
| F10 | make codes failed on a fresh machine ('No module named skrf') | requirements.txt, pinned; make installs it into `$(PYTHON)` before its first Python step; `make codes` and `make netlists pytest logic-run` run in a fresh clone with a new venv and an empty HOME (`env -i`) | yes |
| F11 | Words and style: files named outside documents, no banner, opening summaries in benches and RTL, switch-cell net names, unnumbered README | bomvar design (docs/design.md) with numbered sections and the banner form; one banner on every source file (bomvar design, 6); the RTL without an opening summary; switch-cell nets in whole words; the front page (README.md) and the datasheet (docs/datasheet.md) with numbered sections; a `git grep` for the finding's words | yes: every source file carries the banner (symbols and fault patches excepted, bomvar design, 6); the RTL's summary is gone; a bench keeps, under its banner, only the notes on what each figure is and how it is taken; the word search is clean but for 'floor plan' in the layout script |

## 4. Planted faults

Each planted fault is a patch, whose first lines say that it is a deliberate test bug, that
signoff applies to a copy of the project; it must turn a passing item into a failing one. The
faults and what catches them:

| fault | patch | what it plants | caught by |
|---|---|---|---|
| crossed_unit_bases (signoff/core.toml) | tests/faults/crossed_unit_bases.patch | one unit's (column 11, segment 0) signal and dump base taps on each other's bus track in the drawn core | LVS |
| swapped_segment_bases | tests/faults/swap_segment_bases.patch | segment 2's signal and dump bases swapped in the drawn core | the step rows (step_min) |
| buffer_sink_doubled | tests/faults/buffer_sink_doubled.patch | the buffer's sinks at Nx=16 in place of 8 (about 3 mA a side in place of 1.5 mA), a slip in xschem/bomvar_buffer.sch | the power row (23.7 mW at tt against 22); the model's input P1dB rises by about 5 dB with it (bomvar design, 7) |
| first_slot_no_overlap | tests/faults/first_slot_no_overlap.patch | the sequencer's first slot of a change swaps its segment on one edge, with no overlap | the logic bench's order checks (logic_failures) |
