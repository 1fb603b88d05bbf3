# Review table

The findings of the plan's design review (the architecture's review, one round, by reading),
and the cases of the second review of the plan (issue 4), each with the test or run that
guards it and whether that guard is built. "Built" means the bench or test exists and runs in
`make test`; its figures and whether they meet their limits are in signoff's report and in
signoff/pending.

## The plan's design review

| id | finding (short) | guard | built |
|---|---|---|---|
| R1 | The output node's capacitance moves with the code (an on signal cascode adds about 0.2 fF) | unit bench, `unit.dc_unit_ff`, project row unit_dc (within 0.15 fF) at every corner; codes bench `phase_spread_deg` at every corner. Compensation: an npn13G2 emitter-base junction (Nx=2) per half slice from the collector line to db, half the shift (docs/failures.md, 2) | first cut: yes; residual 0.06 to 0.13 fF a slice, phase spread at most 1.22 deg (fast_cold), CI run of 2026-12-21 |
| R2 | The ballast raises the input devices' collector load (Miller) | R_u at 1 V_T (173 ohm, 28 mV); steps bench (sigma rows), noise bench (nf), codes bench (s11) | yes |
| R3 | Q resistors must not bias the input pair at DC | spice/passives.spice: loss as parallel R, DC resistance only in series; power bench prints each side's input current (`input_p_a`, `input_n_a`); tests/test_passives.py checks the models at DC and 24 GHz | yes |
| R4 | Grounded 50 ohm output ports pull the followers at DC; scikit-rf pairs ports 0 and 1 | floating 100 ohm port in every bench; MIM DC blocks in bomvar_buffer; tests/test_mixed_mode.py (outp, outn, rfin against the wrong order) and tests/test_swapped_ports.py | yes |
| R5 | Reset state contradicts the switch default | logic bench: reset gives code 5, invariant checked every cycle including reset (`logic.failures`) | yes, for the decoder; the make-before-break sequencer is a later issue |
| R6 | Unpowered logic leaves the steering undefined | switch cell enforces db at vb_on whenever sb is not, for every input state and vddd off: switch bench (`switch_faults`, `switch_idd_ua`) | the cell's invariant: yes. The vdd-first and vddd-first power-up transient of the plan's switch bench (`vce_min_v`): not built (pending) |
| R7 | Charge sharing on vb_on and vb_off at a code change | reservoirs of 20 times a switched base net in bomvar_bias; break-before-make selector drive in bomvar_switch; switch bench with `rail_dip_mv`, `settle_ns`, `vce_min_v` | not built (pending): needs the make-before-break sequencer |
| R8 | Stability checked only in band, differential only | stability bench, 0.1 to 100 GHz, every code, differential and common mode, output common mode open, 25 ohm and shorted (`k_min`, `mu_min`, project rows >= 1); centre-tap series R + C in the balun model; base stoppers in the buffer | yes: worst K 310, worst mu 1.0011 (at 0.1 GHz, where the DC blocks put \|S22\| near 1) over the five corners, CI run of 2026-12-21 |
| R9 | P1dB stretch row out of reach with a 1.5 mA buffer | model bench `p1db_in_dbm`, cross-checked by a 24 GHz transient | not built (pending): the model is a later issue |

## Second review of the plan (issue 4)

| case | finding (short) | what was run | outcome |
|---|---|---|---|
| 1 | No bit order between the sequencer's enables and the unequal segments | Read the blocks: the map is now stated once (bit 0 = 8 units, 1 = 6, 2 = 4, 3 = 3, 4 = 2; code k dumps bits 0 .. k-1) in logic/bomvar_seq.sv, xschem/bomvar_core.sch and spice/bomvar.spice. The RTL bench writes spice/codes.spice from the enables the RTL outputs, and every SPICE bench drives the enables from it; `make test` checks that the committed table equals what the RTL gives (vectors-check) | held for the plan; fixed |
| 2 | K and mu at the ports cannot show an internal common-mode oscillation | kick bench (benches/kick.sp): 5 ps kicks into rfin and outp and a 5 mV vdd step, codes 0 and 5, output common mode open, 25 ohm and shorted, every corner; late over early peak-to-peak at the input bases, collectors and outputs, common and differential (project row ring <= 0.1, a lossless reference tank checks the integration) | held as a risk, not shown as a failure: worst ratio 4.2e-4 (fast_hot), no ringing, no circuit change; codes 1 to 4 once by hand (pending) |
| 3 | C-only extraction leaves out wiring inductance comparable to the load | nothing yet: the core is not drawn. Rule for the layout issue: add series R and L per column, from drawn length and width, to the collector, emitter, input and shared lines of the extracted netlist, and run every row on it | not built yet (pending) |
