=========================
bomvar: design review
=========================

The findings of every review of bomvar, one row each: the design review (R1 to R9, one round,
by reading), the second review of the design (cases 1 to 3), the review of the first cut (F1
to F11), the review of the signed-off macro (G1 to G6), the review of the later work (H1 to
H5), the review of the documents and run folders (K1 to K4), the review of the drawn buffer
and the gain word (L1 to L8) and the review of the documents' figures (M1). Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.

The reviews of the first cut, of the signed-off macro and of the later work give each finding
a severity (critical, high, medium or low). The design review, the second review and the
review of the documents' figures give none: the severity of R1 to R9, of cases 1 to 3 and of
M1 is assigned by reading the finding's failing case against the rows it would miss, and is
marked "(assigned)".

"Built" means that the fix and the bench or test that covers it are in this tree and run in
``make test``; their figures, and whether they meet their limits, are in signoff's report and
on the pending list, and are written here from the last full run. "Not yet built" means the
fix and the test named are the ones set for the finding and are not in this tree.

1. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - The output node's capacitance moves with the code about 4 times more than budgeted: an
       on signal cascode adds about 0.2 fF a unit (its Cbc current back through rb, about
       0.12 fF, on top of a 0.05 fF depletion shift), about 5 fF a side at code 5; at R_L =
       120 ohm omega x R_L x dC is about 5 deg, about 8 deg at slow corners with the rest,
       against the 8 deg phase row.
     - high (assigned): the main phase row is missed.
     - Compensation: an npn13G2 junction (Nx=1) per half slice from the collector line to db
       (design failures, 2 and 17); neutralising plates in the drawing (design failures, 30
       to 34). Built.
     - Unit bench, ``unit.dc_unit_ff``, project row unit_dc (within 0.15 fF) at every corner;
       codes bench ``phase_spread_deg`` at every corner, on the extracted core. Built; figures
       in the datasheet, 5.
   * - R2
     - The ballast raises the input devices' collector load (Miller): with I_u R_u = 2 V_T the
       shared node is 18 ohm, voltage gain about -3, Cmu about 4 times, effective fT 115 to
       80 GHz, about 3 dB of Gm and 0.5 dB of NF lost.
     - high (assigned): gain and NF rows lose their margins.
     - R_u at 1 V_T (173 ohm, 28 mV); the Miller term carried in the gain, NF and match
       budgets. Built.
     - Steps bench (sigma rows), noise bench (nf), codes bench (s11). Built.
   * - R3
     - Q resistors bias the input pair at DC: a series R = omega L / Q under Le, about 1 ohm
       carrying 4.5 mA, gives 4 to 7 mV of emitter degeneration that the Vbe reference lacks;
       each side 10 to 20 % below 4.5 mA, 1 to 2 dB of gain.
     - medium (assigned): the bias and the gain are off, no row fails outright.
     - spice/passives.spice: loss as parallel R, DC resistance only in series. Built.
     - Power bench prints each side's input current (``input_p_a``, ``input_n_a``);
       tests/test_passives.py checks the models at DC and 24 GHz. Built.
   * - R4
     - Grounded 50 ohm output ports pull the followers at DC: each follower emitter (about
       0.6 V) drives about 12 mA into 50 ohm against a 1.5 mA sink, so bias, gain, P1dB and
       power are wrong; scikit-rf's se2gmm pairs ports 0 and 1, so rfin first pairs it with
       outp.
     - high (assigned): every bench's figures are wrong.
     - Floating 100 ohm port in every bench; MIM DC blocks in bomvar_buffer; with two ports,
       order outp, outn, rfin. Built.
     - tests/test_mixed_mode.py (outp, outn, rfin against the wrong order) and
       tests/test_swapped_ports.py; power bench. Built.
   * - R5
     - Reset state contradicts the switch default: cleared flops give all-low, so the macro sat
       at code 5 while the first design had reset at code 0, and the bench's invariant failed in
       reset.
     - medium (assigned): a wrong state in reset, caught by the logic bench.
     - Reset and power-up both give code 5 (all dump), left through the make-before-break
       sequencer (bomvar design, 8) after a synchronised rst_n release. Built.
     - Logic bench: reset gives code 5, the invariant checked every cycle including reset
       (``logic.failures``, row logic_failures). Built.
   * - R6
     - Unpowered logic leaves the steering undefined: with vdd up and vddd at 0 the shifters
       settle at random; a segment with both bases at vb_off crowds current into the rest,
       input Vce 0.2 to 0.3 V at slow_cold; a floating selector gate shorts vb_on to vb_off.
     - high (assigned): the input devices saturate at power-up.
     - The switch cell enforces db at vb_on whenever sb is not, for every input state and with
       vddd off. Built.
     - Switch bench (``switch_faults``, ``switch_idd_ua``); power-up bench of the whole macro
       at slow_cold, vdd first with vddd at 0 and vddd first (``powerup.vce_min_v``,
       ``powerup.steering_faults``, project rows powerup_vce and powerup_steering). Built;
       figures in the datasheet, 5.
   * - R7
     - Charge sharing on vb_on and vb_off at a code change: code 0 to 5 joins five db nets to
       vb_on at once, about 0.11 V dip, input Vce 0.42 to 0.31 V at slow_cold; the break lifts
       vb_off by 0.1 V.
     - high (assigned): the input devices leave their range during a change.
     - Reservoirs of 20 times a switched base net in bomvar_bias; break-before-make selector
       drive in bomvar_switch; the make-before-break sequencer, one segment a slot of OVERLAP
       + 1 = 4 cycles (bomvar design, 8). Built.
     - The code-change bench (benches/switch_tran.sp, bench codechange): the sequencer's RTL
       run by Icarus inside ngspice (d_cosim) drives the whole macro, rails from the bias
       cell, through codes 5 to 0, 0 to 1, 1 to 0 and 0 to 5; project rows codechange_settle
       (``settle_ns`` <= 300 ns), codechange_rail (``rail_dip_mv`` <= 30 mV) and
       codechange_vce (``vce_min_v`` >= 0.4 V) at every corner (bomvar design, 9). Built: in
       CI at every corner, worst 236 ns (slow_hot), 13.7 mV and 0.493 V (slow_cold) (the
       datasheet, 5); the same bench on the earlier RTL, which swapped every segment on one
       edge, gave 52.7 mV and 0.473 V at slow_cold (design failures, 47).
   * - R8
     - Stability checked only in band, differential only: with no tail, a common-mode input
       left unterminated by the centre-tap bias and followers driving only capacitance, a
       negative input resistance into an inductive tank is possible out of band, most likely
       at fast_cold.
     - high (assigned): an oscillation out of band.
     - Centre-tap series R + C in the balun model; base stoppers in the buffer. Built.
     - Stability bench, 0.1 to 100 GHz, every code, differential and common mode, output common
       mode open, 25 ohm and shorted (``k_min``, ``mu_min``, project rows >= 1). Built: worst
       K 200 (tt), worst mu 1.0011 (fast_cold, at 0.1 GHz, where the DC blocks put abs(S22)
       near 1) over the five corners, on the extracted core (the datasheet, 5).
   * - R9
     - P1dB stretch row out of reach with a 1.5 mA buffer: the follower clips at 150 mV into
       100 ohm, so at 13 dB of gain the input P1dB is about -22.5 dBm; -20 dBm needs S21 <=
       10 dB at every corner while the gain row needs >= 10 dB.
     - low (assigned): a stretch row, which gates nothing.
     - None: the buffer's current is the specification's and stays; the row stays printed,
       unmet, with its figure; on the pending list, p1db, out of reach by analysis.
     - Model bench ``p1db_in_dbm`` (the stretch row p1db), cross-checked by a 24 GHz transient
       of the whole macro at code 0 against the model's tones (bomvar design, 7). Built:
       printed and unmet at every corner, -25.90 dBm at tt, -23.92 to -26.44 dBm over the
       corners, as R9 expected (the datasheet, 5); the transient gave -25.93 dBm at tt and
       -23.95 dBm at fast_hot, within 0.02 dB of the model (bomvar design, 7).
   * - case 1
     - No bit order between the sequencer's enables and the unequal segments.
     - medium (assigned): a wrong order gives wrong steps.
     - The map stated once (bit 0 = 8 units, 1 = 6, 2 = 4, 3 = 3, 4 = 2; code k dumps bits 0
       .. k-1) in bomvar design, 3, and in logic/bomvar_seq.sv, xschem/bomvar_core.sch and
       spice/bomvar.spice; the RTL bench writes spice/codes.spice from the enables the RTL
       outputs, and every SPICE bench drives the enables from it. Held; fixed.
     - Reading the blocks; signoff's rebuilt check compares the committed table with the one
       the RTL gives (F9). Built.
   * - case 2
     - K and mu at the ports cannot show an internal common-mode oscillation.
     - medium (assigned): a risk that no port figure shows.
     - None needed: held as a risk, not shown as a failure; no ringing at any code.
     - Kick bench (benches/kick.sp): 5 ps kicks into rfin and outp and a 5 mV vdd step; codes 0
       and 5 with the output common mode open, at 25 ohm and shorted, codes 1 to 4 open and at
       25 ohm, every corner; late over early peak-to-peak at the input bases, collectors and
       outputs, common and differential (project row ring <= 0.1; a lossless reference tank
       checks the integration, row kick_integrator). Built; figures in the datasheet, 5.
   * - case 3
     - C-only extraction leaves out wiring inductance comparable to the load.
     - medium (assigned): steps, range and phase move with the drawn lines.
     - layout/bomvar_core.py writes the lines' series R and L from drawn length and width
       (layout/bomvar_wiring.spice, generated, held equal to the build by signoff/core.toml's
       rebuilt check); spice/bomvar.spice puts them at the core's ports in every bench (one R
       and L per port, since the extraction is one net a line). Built.
     - The lumped form in CI; a per-column ladder against it, run outside CI, moves every step
       by 0.012 dB at most, the range by 0.017 dB and the phase spread by 0.12 deg with the
       column order set from a column scan (design failures, 40). Built.
   * - F1
     - The reference pin sits two Vbe up (1.58 V at tt, 1.68 V at slow_cold with vdd at
       1.425 V): fed from a PMOS mirror at vdd, the input stage draws 0.28 mA at tt and 0.16 uA
       at slow_cold; the macro does not bias at slow_cold.
     - critical
     - bomvar_bias puts the pin at one Vbe (a PMOS-mirror helper loop feeds the bases from
       vdd); the benches feed iref from a kit sg13_hv_pmos mirror at vdd. Built.
     - Project row iref_headroom (vdd less v(iref) >= 0.3 V) at every corner, power bench
       ``iref_headroom_v``; the power bench prints each side's input current (``input_p_a``,
       ``input_n_a``). Built; figures in the datasheet, 5.
   * - F2
     - The load tank is centred below 24 GHz at slow corners: code-0 peak 22.2 GHz at slow_hot;
       with +30 fF on cp and cn at slow_hot S21 8.2 dB and NF 5.67 dB, both rows missed.
     - high
     - The load retuned for the drawn line (bomvar design, 1, tuning); every bench simulates
       the extracted core. Built.
     - Codes bench ``c0_peak_ghz`` (14 to 34 GHz sweep); every row on the extracted core.
       Built.
   * - F3
     - The compensation junctions are half the collector line (28 npn13G2_5t Nx=2 a side,
       about 125 fF of about 245 fF) and cost the tuning range that F2 needs.
     - high
     - npn13G2 Nx=1 (four-terminal, selft=0, no current). Built.
     - Unit bench (``unit.dc_unit_ff``, row unit_dc) inside the real array, lines driven
       differentially (design failures, 38); codes bench ``phase_spread_deg`` at every corner,
       extracted. Built.
   * - F4
     - Estimated wire loads only on the core's collector and shared nodes: +20 fF on the input
       and emitter lines moves S11 by 2 dB at slow_hot.
     - medium
     - An estimated load on every long net of every cell until it is drawn: switch outputs,
       buffer input and output, bias rails carry estimates; the core's are gone, replaced by
       its extraction. Built.
     - Every row. Built.
   * - F5
     - Plain R and C inside the macro (the DC block at rfin, rfeed, rcm, ccm, the load
       resistors) follow no corner or mismatch; the spirals have no capacitance.
     - medium
     - Kit devices in spice/passives.spice (cap_cmim, rsil; the load's rppd removed in the
       retune), each spiral with its own capacitance. Built.
     - Every row; tests/test_passives.py. Built.
   * - F6
     - Benches with ideal stand-ins around the block: the switch bench's rails, enables and
       base nets and the unit bench's rest of the array were ideal.
     - medium
     - Switch bench with rails from bomvar_bias, sg13g2_buf_2-sized drivers and base nets
       loaded by the core; unit bench inside the real array. Built.
     - Switch and unit benches. Built.
   * - F7
     - Every operating point needs dynamic gmin stepping (the HBT temperature limiter receives
       NaN); a steps sample took 34 to 54 s, CI about 80 min on 2 cores.
     - medium
     - In part: a switch cell of 24 MOS a segment (was 42) and options; a steps sample takes
       about 10 s of CPU (was 20.5 s on the same machine), but every operating point still
       takes one gmin stepping: out of reach after three recorded attempts (design failures,
       19 and 41; the pending list, op-direct).
     - CI time on 8 cores and on 2 (.ci/run within 30 minutes on 8). In part; CI time in the
       datasheet, 5 (see G3).
   * - F8
     - Worst-of picks untested: mutations survived all 92 tests (s11_max from the last code,
       step_max from the last step, k_min as a max, the kick's worst as a min); stability and
       kick reductions had no known-answer or garbled-input test; two tests asserted nothing.
     - medium
     - Unequal values in both orders, known answers, garbled inputs; the two swapped-port tests
       assert the figures they pass. Built.
     - pytest: tests/test_worst_of.py (S11 over the codes, smallest and largest step, phase
       spread, with unequal values rising, falling and with the worst inside);
       tests/test_stability.py (K and mu known answers, the worst point first, last and
       inside, the kick's worst ratio and tank, garbled and missing files);
       tests/test_every_test_asserts.py finds any test function without an assertion. Each of
       the four mutations named fails at least two tests on a scratch copy. Built.
   * - F9
     - The project judged what signoff judges: the Makefile grepped 'failures = 0' and diffed
       the generated table.
     - low
     - The locked row logic_failures judges the bench's ``failures``; ``make logic-run`` fails
       only when the bench could not run; a [[rebuilt]] entry in signoff/bomvar.toml compares
       spice/codes.spice with the table the RTL writes (build/logic/codes.spice, which make
       signoff writes before signoff runs). Built.
     - ``signoff run signoff/bomvar.toml --only rebuilt,lock``. Built.
   * - F10
     - make codes failed on a fresh machine ('No module named skrf').
     - low
     - requirements.txt, pinned; make installs it into ``$(PYTHON)`` before its first Python
       step. Built.
     - ``make codes`` and ``make netlists pytest logic-run`` in a fresh clone with a new venv
       and an empty HOME (``env -i``). Built.
   * - F11
     - Words and style: files named outside documents, no banner, opening summaries in benches
       and RTL, switch-cell net names, unnumbered README.
     - low
     - bomvar design with numbered sections and the banner form; one banner on every source
       file (symbols and fault patches excepted, bomvar design, 6); the RTL without an opening
       summary; a bench keeps, under its banner, only the notes on what each figure is and how
       it is taken; switch-cell nets in whole words; the front page and the datasheet with
       numbered sections. Built.
     - Reading; a ``git grep`` for the finding's words: clean but for 'floor plan' in the
       layout script. Built.
   * - G1
     - The phase row leans on what the extractor leaves out: cp and ep run 8.2 um apart for
       about 340 um, outside the kit's 8 um coupling halo. Extracted with a 16 um halo, cp
       couples to ep and cn to en by 6.05 fF each: phase spread 5.67 deg at tt (4.18 signed
       off), range 14.34 dB at fast_cold (14.79); with every spiral's L and C also 10 % high,
       8.08 deg at fast_cold, the main row missed. Spirals 10 % low: NF 5.31 dB at slow_hot,
       0.19 dB from its limit.
     - high
     - A grounded TopMetal1 shield midway between each collector line and its emitter line,
       joined to the gnd frame; neutralising plates of 20 um and the load retuned (129 pH)
       (design failures, 52). Built. The phase spread under 3 deg at every corner, the
       spirals' tolerance too (at most 2.96 deg). The residual within +-0.04 fF a unit: met
       at four corners, not at slow_hot (+0.078 fF; the pending list, phase-residual).
     - The spirals bench and the noise bench at both tolerances, as project rows at every
       corner (s21_max_llo ... nf_lhi; bomvar design, 4). Built. The recorded 16 um halo run
       (bomvar design, 5): cp to ep 0.11 fF (6.05 before); of 133 figures of the codes,
       spirals, noise, unit, stability, kick and model benches at five corners, all but two
       moved by less than a tenth of their margin; nf_lhi (0.15) and s21_max_lhi (0.12) at
       slow_hot, both toward the safe side, miss it (the pending list, halo-margin). The
       phase spread 2.19 deg at tt (5.67 before) and, spirals 10 % high, 2.50 deg at
       fast_cold (8.08 before).
   * - G2
     - The bias cell's helper loop (QH, MH1/MH2, CC) is a feedback amplifier whose loop gain
       and phase margin no bench measures; its start-up is shown only inside the whole macro's
       power-up at slow_cold. A 10 % step on the reference current gives 15 to 21 % overshoot,
       a phase margin near 45 to 50 deg by a second-order reading.
     - medium
     - A loop-gain bench with Tian's probe at QH's base (a 0 V source in series and a 0 A
       source into the base, so no DC path is broken), the macro around the cell; the bias
       cell started alone from a 1 ms vdd ramp, its pin on the chip's PMOS mirror (bomvar
       design, 10). Phase margin 64.4 deg (fast_hot) to 72.6 deg (slow_hot); start-up within
       0.2 uV of the operating point at every corner. Built.
     - Bench loop (benches/loop.py), row loop_pm (>= 45 deg), and bench biasstart
       (benches/biasstart.sp), row bias_startup (<= 5 mV), at every corner; the probe's
       reduction tested on a loop of known gain (tests/test_loopgain.py); the planted fault
       bias_cc_small. Built.
   * - G3
     - CI takes far more CPU than reported: a fresh clone's .ci/run took 26.0 min on 8 cores
       and 174 CPU-minutes on the review's machine (76 reported); a 2-core machine of that
       speed needs about 90 of the 120 minutes a landing allows.
     - medium
     - The same cases and rows for less CPU, measured side by side with the current main on
       one machine. Built in part: the kick bench's windows and transient shortened (29 % less
       a case, the gate tighter; design failures, 51); the spirals' tolerance in a bench of
       its own, so a fault rerunning a codes row does not run it. Tried and left: faster
       operating points (gminfactor 10, noopiter), each of which lost a mismatch sample
       (design failures, 50); codes changed by ``alter`` in place of ``reset``, and
       gminsteps 0 or 10 (design failures, 55: one off npn13G2 alone meets the kit model's
       NaN, so every operating point steps gmin). The 70 % aim is not reached: 183.4 CPU-minutes against the
       earlier tree's 185.8, both .ci/run at once on one 8-core machine (the pending list,
       ci-cpu).
     - CPU of .ci/run, printed in the front page with the machine's core count, beside the
       earlier tree's on the same machine at the same time.
   * - G4
     - The review table was not the one the specification names: an id, a short finding, a
       guard and 'built', no severity, in a folder of its own.
     - low
     - This table, in the specification's columns, one row for each finding of every review;
       the documents in one folder, doc/. Built.
     - Reading.
   * - G5
     - The drawn core's wiring stops at its ports, and the next cells' lines have no drawn
       form: the run from the core's ports to the buffer and from the buffer to the pins has no drawn R, L or C; the
       buffer's differential output impedance moves from 51 to 104 ohm over the corners (S22
       -10 to -24 dB).
     - low
     - The buffer drawn (layout/bomvar_buffer.py; bomvar design, 5), its lines' R and L
       generated as the core's (layout/bomvar_buffer_wiring.spice, a [[rebuilt]] entry); S22
       printed at every code. Built. The line from the core's collector-line ports to the
       buffer is not drawn yet (10 fF a side, an estimate; the pending list, macro-drawn).
     - signoff/buffer.toml: DRC, LVS, the extraction, the gain row and the planted drawing
       fault buffer_base_open; the codes bench's s22_db_c0 .. c5 and the row s22. Built.
   * - G6
     - Two runs at once shared the logic benches' folders: the flow bench wrote build/logic/flow
       and the logic bench build/logic, so ``signoff sim signoff/bomvar.toml logic flow
       --corner tt,slow_hot`` ran the flow once a corner, at once, and the tt run failed in
       the flow's synthesis step.
     - low
     - Every bench writes only into the folder signoff runs it in: with $SIGNOFF_DIR set the
       flow works under $SIGNOFF_DIR/flow and the logic bench compiles and writes its log and
       code table in $SIGNOFF_DIR; build/logic only when run from make alone (design failures,
       49). Built.
     - The same command, with -j 2: both runs met every logic and flow row, and nothing was
       written to build/logic. Built.
   * - H1
     - The joins between coarse codes leave no room for the fine stage's drift: F5 must lie in
       2.452 to 2.657 dB for joins of 0.2 to 0.8 dB; an ideal 2.50 dB gives a 0.752 dB join at
       slow_hot, 0.86 dB with switch Ron 1.6 times its tt value; a 0.5 +- 0.1 dB step budget
       lets joins range from 1.25 down to -0.14 dB, not monotonic.
     - high
     - F5 at 2.55 +- 0.1 dB at every corner, a project row. Built (bomvar design, 11): one
       bridged-T a side whose bridge and shunt are both channel resistance of 2 um fingers, so
       that they move together over the corners and each setting's loss stays; F5 2.519 to
       2.529 dB over the five corners in the CI run of the tree with the stage (design
       failures, 60).
     - The word bench's rows at every corner: fine_step_min and fine_step_max (0.5 +- 0.2 dB),
       fine_total_min and fine_total_max (2.55 +- 0.1 dB), word_step_min and word_step_max
       (0.2 to 0.8 dB, so monotonic). Built.
   * - H2
     - The buffer's low output impedance at fast_cold reaches through the stage: its 51-12j
       ohm reflects 0.333 (-9.55 dB), over a -10 dB S22 row; 20 fF of shunt unbalance a side
       between two settings gives 0.22 dB at fast_cold, over a 0.2 dB step row; the drawn
       buffer drops its 20 fF output estimate, and lines with only R and L carry no
       capacitance.
     - high
     - A lossless step-up to 100 ohm at the drawn buffer's output (about 150 pH series, about
       80 fF shunt, a side); settings' input reflections within 0.05 of each other from 23 to
       25 GHz; the lines' capacitance generated with their R and L where no extraction holds
       it; steps and S22 judged in the whole macro. Built: the step-up (200 pH series spirals;
       design failures, 54), whose shunt C is now the fine stage's input capacitance, and an
       output coil after the stage (150 pH a side; design failures, 58). The settings' input
       reflections within 0.05 of fine 0's: met at four corners (0.017 to 0.030), not at
       fast_cold (0.052; design failures, 61; the pending list, bomvar:spec:fine_match).
     - S22 printed at every code and corner, project row s22 (<= -10 dB, budget -12), in the
       whole macro; the fine bench's row fine_match (<= 0.05); the word bench's rows, S22
       over the 36 settings (word_s22, <= -10 dB) among them. Built.
   * - H3
     - A fine-only strobe during a change is lost: a strobe of code 5, fine 3 during a walk to
       code 5, fine 0 is dropped, since the sequencer compares only the code; the next chirp
       runs 1.5 dB high with busy and code_err low.
     - medium
     - Latch and compare the whole word; a fine-only change left pending after a walk is
       applied on the edge after its last break, with busy held until then. Built
       (logic/bomvar_seq.sv, state FINE; bomvar design, 8).
     - Logic bench: every word to every word, a strobe of each word kind on each edge of the
       walk 0 to 5, fine 6 and 7 refused, random fine values in the soak, the reference model
       holding the whole word (row logic_failures); a mutant that drops the fine-only pending
       word, run once outside CI, gave 1551 failures. The code-change bench's strobes of code and fine together
       and of fine alone during the walk 0 to 5, rows codechange_fine_together and
       codechange_fine_alone. Built.
   * - H4
     - Sweeping 36 settings breaks the CI time: the codes bench and the model bench's
       whole-macro run going from 6 to 36 settings add about 20 CPU-minutes over five corners,
       the spirals' +-10 % figures 4 to 24 more: 29.6 to 32.6 minutes on 8 cores.
     - medium
     - Cascade the macro's six codes with the stage's states in scikit-rf (every port and the
       common mode kept), checked in CI against a whole-macro run of the 36 settings at one
       corner; or whole-macro runs within the CPU budget of G3. Built as whole-macro runs:
       the word bench runs the 36 settings at each corner (about 3 CPU-minutes a corner), so
       no cascade and no cascade check are needed; but CI now takes 39.7 minutes on 8 cores,
       over its 30 (the pending list, ci-time).
     - CI's CPU time and wall time, with the core count, on the front page. Still open.
   * - H5
     - The output pins lose their DC blocks if the fine stage follows them: a DC-coupled next
       block at 0.8 V lifts the stage's channels, leaving an on switch 0.28 V of gate drive at
       the slow corners, under the sg13_lv_nmos threshold, and the bits open.
     - medium
     - MIM DC blocks at the stage's outputs, their reactance counted in the match. Built:
       26 um MIMs (about 1 pF) at the stage's outputs, before the output coil; every channel
       held at gnd DC through the arms and an rhigh at each side's middle.
     - Run once outside CI: code 0 at fine 0 to 5 with each output tied through 1 kohm to a
       0.8 V source, at slow_cold and slow_hot: the channels stay at 5 to 7 uV and F5 is
       2.515 and 2.532 dB (2.523 and 2.528 in the word bench, CI run). The ports table (bomvar design,
       2). Built.

   * - K1
     - The pending list left out parts that the specification asks for and that were not
       built: the bias loop's phase margin, the bias cell's start-up alone and a second
       planted circuit fault.
     - medium
     - A pending row for each until built; now built: the loop bench and row loop_pm, the
       start-up bench and row bias_startup, the planted fault bias_cc_small. Built.
     - The pending list printed by CI; signoff's spec and faults checks. Built.
   * - K2
     - The spirals' tolerance leaves thin margins: spirals 10 % low give S21 11.49 dB at
       fast_hot and NF 5.32 dB at slow_hot (0.18 dB of margin); 10 % high, phase spread
       5.53 deg at fast_cold; a shield beside cp and cn will move the tank.
     - medium
     - The spirals' rows at every corner (built: the spirals bench and the noise bench's
       tolerance runs, every row met); the load retuned after shielding (129 pH) and the
       output's step-up: see the datasheet's results for the margins of the last run. Built.
     - The spirals and noise benches' project rows at every corner. Built.
   * - K3
     - The wider halo's coupling is all there is to find: at 30 um as at 16 um, cp couples to
       ep and cn to en by about 6 fF each; every other named pair moves by less.
     - note
     - None beyond G1.
     - The 16 um run that G1 asks for (bomvar design, 5). Built.
   * - K4
     - ``make codes`` promised a table and printed 27 lines of name = value.
     - low
     - ``reduce.py codes --summary``: one line a code (S21, phase relative to code 0, S11, the
       step to the next code, S21 at 23 and 25 GHz), then the six row figures. Built.
     - tests/test_reductions.py, test_summary_is_the_table_and_the_row_figures, on a known
       folder. Built.

   * - L1
     - The model's compression was fitted where the buffer does not clip: bufdc.sp put 100 ohm
       across the buffer's outputs and the clip was referred through the gain to the pins, so
       the model read -24.83 dBm at tt against the transistors' -26.66 (1.8 dB optimistic).
     - medium
     - The DC sweep into Re(Z_L), the load at the cell's outputs at 24 GHz from block run 2,
       the clip a current referred to the input through the 24 GHz transadmittance, the fine
       stage's loss after it (bomvar design, 7; design failures, 64). Built: tt -27.09 against
       -26.66 dBm, fast_cold -26.98 against -26.33 (run once outside CI).
     - The p1db bench (model.py --p1db, four powers) and its row p1db_model at tt. Built.
   * - L2
     - The smallest join (0.298 dB at slow_hot) was two coarse-step sigmas from the 0.2 dB
       row; a mismatch run put it under 0.2 dB in 2 of 10 samples.
     - medium
     - F5 centred on the joins: the stage's steps sized for 0.474 dB, fine 0 unchanged
       (bomvar design, 11; design failures, 63). Built; the joins at every corner are in the
       datasheet's results. The word at slow_hot with 30 mismatch samples, once outside CI:
       smallest join 0.222 dB, largest 0.632 dB.
     - The word's rows word_step_min and word_step_max at every corner. Built.
   * - L3
     - layout/lines.py's long-line mutual inductance went negative for short, far pairs
       (rl('TM1', 1.64, 5, 40) = -4.1 pH).
     - low (medium for the assembly)
     - The exact mutual inductance and the short-bar term, L > 0 asserted; the wiring netlists
       remade (design failures, 67). Built.
     - tests/test_lines.py, a short far pair and a long near one worked out from the formula;
       the [[rebuilt]] entries of the wiring netlists. Built.
   * - L4
     - CI's cost: 40.5 minutes on 8 cores and 212 CPU-minutes on the review's machine, no room
       for drawing the rest of the macro.
     - high
     - The steps, stability and model benches' codes by alter (no re-expansion); one
       whole-macro run of the 36 settings for the word's rows and the model; the stability
       bench's four cases from one run a code; the fine fault caught by the fine bench (bomvar
       design, 12; design failures, 62, 65). Side by side on one 8-core machine: 211.8 against
       258.4 CPU-minutes for a293b16, 82.0 %, not the 70 % asked. The largest change of any
       figure from these alone, outside the word's rows: K, 1.4e-5 of its value (step sigmas
       3e-6); the word's rows moved (word_step_min at slow_hot 0.298 to 0.324 dB), as the model
       bench whose run they moved to held the typical supplies at every corner (design
       failures, 66; fixed after that run). Still open, listed (ci-cpu,
       ci-time).
     - CI's CPU side by side with a293b16; the front page gives it with the core count.
   * - L5
     - The spirals' crossing keeps tenths of a dB (S21 10.16 dB at slow_hot spirals high, NF
       5.41 dB spirals low).
     - note
     - None needed: the spirals' rows print the figures.
     - The spirals' and noise benches' rows. Built.
   * - L6
     - With Debian's python3 first on PATH, make codes stopped at pip's
       externally-managed-environment, and the benches' post steps ran the wrong python3.
     - medium
     - The project's own virtual environment, build/venv, made from $(PYTHON), its bin first on
       PATH for every step make and signoff run (bomvar design, 6). Built.
     - .ci/run (the venv made from pyenv's python3). Once outside CI, a venv made from Debian's
       Python 3.13 took requirements.txt's pins; make codes itself was not run with it. Built.
   * - L7
     - A mistyped CORNER emptied the bench's folder before its error; SEED=-1 ran silently.
     - medium
     - CORNER and SEED checked when make reads the Makefile: one line, exit 2, nothing run or
       deleted; make mc says which draw it ran. Built.
     - tests/test_make_args.py (bad corners and seeds: exit 2, one line, build/ untouched).
       Built.
   * - L8
     - make sim printed no codes table; make mc could not run the sign-off's draw; make model's
       stretch row and make layout lvs pex's SIGNOFF PARTIAL were unexplained; JOBS missed some
       signoff calls.
     - low
     - make sim and make word print the table at each corner; make mc without SEED runs the
       sign-off's draw; the front page's commands table says what each prints; JOBS reaches
       every signoff call. Built.
     - tests/test_make_args.py (make -n: the seed, the corners, -j on every signoff call);
       reading the commands' output. Built.

   * - M1
     - The macro with the drawn fine stage fails S22, the F5 span and S21 with spirals high
       at slow_hot; iref 20 % low fails S21 and NF.
     - medium (assigned)
     - The datasheet states both (3, 5, 8).
     - None; pending, macro-drawn.

2. Planted faults
=================

Each planted fault is a patch, whose first lines say that it is a deliberate test bug, that
signoff applies to a copy of the project; it must turn a passing item into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 20 25 35 20

   * - fault
     - patch
     - what it plants
     - caught by
   * - crossed_unit_bases (signoff/core.toml)
     - tests/faults/crossed_unit_bases.patch
     - one unit's (column 11, segment 0) signal and dump base taps on each other's bus track
       in the drawn core
     - LVS
   * - swapped_segment_bases
     - tests/faults/swap_segment_bases.patch
     - segment 2's signal and dump bases swapped in the drawn core
     - the step rows (step_min)
   * - buffer_sink_doubled
     - tests/faults/buffer_sink_doubled.patch
     - the buffer's sinks at Nx=16 in place of 8 (about 3 mA a side in place of 1.5 mA), a
       slip in xschem/bomvar_buffer.sch
     - the power row (23.7 mW at tt against 22); the model's input P1dB rises by about 5 dB
       with it (bomvar design, 7)
   * - first_slot_no_overlap
     - tests/faults/first_slot_no_overlap.patch
     - the sequencer's first slot of a change swaps its segment on one edge, with no overlap
     - the logic bench's order checks (logic_failures)
   * - bias_cc_small
     - tests/faults/bias_cc_small.patch
     - the bias cell's loop compensation CC drawn 4 um square in place of 40 um (about 24 fF
       for 2.4 pF), a slip in xschem/bomvar_bias.sch
     - the bias loop's phase-margin row (loop_pm: -1.0 deg at fast_cold, 27.4 deg at
       slow_hot, against 45)
   * - fine_shunt_bit_low
     - tests/faults/fine_shunt_bit_low.patch
     - the fine stage's shunt stack S3 gate resistor labelled fine_en[1] for fine_en[2], a slip
       in xschem/bomvar_fine.sch
     - the fine bench's step row on the stage alone (fine_stage_step_min: 0.24 dB at tt)
