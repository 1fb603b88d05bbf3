# bomvar: test cases for the reduction tools (python/bomvar_rf)

All written by this project.  Two kinds, each listed in a table below.

**ngspice decks** (`*.cir`), run by the tests in a scratch folder so the chain
ngspice -> wrdata file -> reader is tested.  Each deck carries its answer,
worked out in its comments.  The decks:

| deck | what | answer at 24 GHz |
|---|---|---|
| attenuator_pi6.cir | 150 / 37.5 / 150 ohm pi, 50 ohm ports | S11 = 0, S21 = 0.5 (-6.0206 dB) |
| series_r_grounded.cir | 30 ohm from a 50 ohm port to a grounded 100 ohm port | S11 = 80/180, S21 = 2 sqrt(5000)/180 = 0.785674, S22 = -20/180 |
| series_r_floating.cir | the same through an ideal 1:1 transformer, port 2 floating | the same |
| balun_floating.cir | ideal 1:1 balun, floating 100 ohm port | S11 = 1/3, S21 = 0.942809, S22 = -1/3 |
| balun_3port.cir | ideal centre-tapped 1:1 balun, ports rfin, outp, outn at 50 ohm, DC blocks | single-ended matrix in the deck; mixed mode Sds = 0.942809, Scs = 0, Scc = -1 |
| series_r_touchstone.cir | 50 ohm from a 50 ohm port to a grounded 100 ohm port, six identical codes, 18 to 30 GHz (the Touchstone writer) | S11 = 0.5, S21 = S12 = 2 sqrt(5000)/200 = 0.707107, S22 = 0, at every frequency |
| amp_codes.cir | gm amplifier, six codes 3 dB apart, floating 100 ohm port | S21_0 = 11.6272 dB, steps 3, range 15, spread 0, S11 = -20.828 dB |
| amp_swapped.cir | amp_codes at code 0, port numbers swapped | refused: ports swapped? |
| amp_steps.cir | amp_codes as the steps bench sees it (.ac, vd) | steps 3.000 dB |
| noise_series_r.cir | noiseless 50 ohm source, noisy 25 ohm, noiseless load, 290 K | NF = 1.7609 dB (3.0103 dB with --rs 25) |
| loop_known.cir | a two-pole loop loaded at its break (rin, cin against ro), read through the loop bench's probe (a 0 V source in series, a 0 A source into b), voltage then current injection | T = gm Z1 Zin / (ro + Zin): 80 (38.06 dB) at DC, crossover near 122 MHz, phase margin about 73.7 deg |
| passives_dc_rf.cir | spice/passives.spice's Le and load models alone, 1 V at DC and 1 V at 24 GHz (load's rl set to 1 Tohm) | R 0.3 and 0.5 ohm at DC (less the Q resistor across, under 1 %); Q = 10 at 24 GHz |

**Hand-set files**, in ngspice's wrdata layout, written by `make_cases.py`
(rerun it after editing; its output is committed).  The files:

| folder / file | what | answer |
|---|---|---|
| codes_phase180/ | S21 12.0 9.0 6.1 3.0 0.2 -2.9 dB, phase 175 178 -179 177 -178 176 deg, S11 -12 -11 -10.5 -11.5 -13 -9.8 dB; 23 / 25 GHz rows 0.5 dB and 5 deg either side | steps 3.0 2.9 3.1 2.8 3.1; range 14.9; relative phase 0 3 6 2 7 1; spread 7 (not 357) |
| codes_walk/ | the same with phase 30 90 150 -160 -140 -130 deg | relative phase 0 60 120 170 190 200; spread 200 (not 340) |
| steps_known/ | vd 8.0 5.08 1.98 -0.94 -4.04 -6.96 dBV | steps 2.92 3.10 2.92 3.10 2.92 |
| noise_known/ | inoise^2 = (10^0.4 - 1) x 4 k 290 K x 50 ohm | NF = 4.000 dB; 2.4451 dB with --rs 100 |
| word_known/ | the 36 settings (word_cK_fJ.txt): codes 3.0 dB apart, fine steps 0.5 dB but 0.7 (code 2, fine 2 to 3) and 0.3 (code 4, fine 4 to 5); phase 100 + 0.1 g deg but 1.5 lower at g = 20; S11 -20 dB but -8.5 at g = 7; S22 -15 dB but -11 at g = 33 | fine steps 0.3 to 0.7, F5 2.3 to 2.7, word steps 0.3 to 0.7, phase spread 3.5, S11 -8.5, S22 -11 |
| bad/ | one file for each fault the reader refuses (codes_*, noise_*, steps_*); test_bad_inputs.py lists each with the words its message must carry | exit non-zero, message naming the file, no figure |
| stab_first/, stab_last/, stab_middle/ | the stability bench's 24 files (codes 0 to 5: open, cm25, short and the single-ended se file) at 0.1, 24 and 100 GHz; every two-port S11 0.5, S22 0.4, S21 3, S12 x; one point with x = 0.05, all others x at most 0.029 | k_min 1.975, mu_min 1.428571, at code 0 / open / 0.1 GHz, code 5 / common mode / 100 GHz, and code 3 / short / 24 GHz |
| kick_first/, kick_last/, kick_middle/ | the kick bench's fourteen files (codes 0 and 5 at terminations t0 to t2, codes 1 to 4 at t0 and t1); each signal a ramp plus a pulse even about each window's centre; late over early 0.01 everywhere but one signal at 0.2; the tank 0.95 but one file at 0.9 | ring_ratio_max 0.2 (at code 0 / open / in_s, code 5 / short / out_d, code 3 / open / col_d); tank_ratio 0.9 |
| bad_stability/ | one garbled file each for the stability and kick reductions (sweep short of 0.1 or 100 GHz, frequencies out of order, S12 S21 = 0, a missing vector, NaN, outp and outn swapped in the se file, other frequencies in it; a kick file cut short, without the tank, with a still tank, out of order, or with a frequency scale); test_stability.py lists each with the file it replaces and the words its message must carry | exit non-zero, message naming the file, no figure |

The worst-of picks of the codes reduction (S11 over the codes, the smallest and largest
step, the phase spread) are tested in tests/test_worst_of.py on networks built in the test
itself, with unequal values rising, falling and with the worst inside.

**The datasheet's table** (python/datasheet_table.py), tested in tests/test_datasheet_table.py
against the project's own configuration for the limits:

| folder / file | what | answer |
|---|---|---|
| datasheet/values.csv | signoff's values.csv layout; S21 at code 0 least at slow_hot (inside), NF greatest at slow_hot (inside), smallest step out of its limit at slow_cold, the five step sigmas with their worst on step 3 at slow_hot, power-up at slow_cold only, the settling time out of its limit at fast_cold (last), no power row | S21 14.87 dB (slow_hot), met; NF 5.010 dB (slow_hot); smallest step 2.470 / 3.400 dB, not met; sigma 0.04400 dB (slow_hot); settling 312.5 ns (fast_cold), not met; power "not yet run" |
| datasheet/datasheet.md, nomarkers.md | a page with the marker lines, and one without | the table replaces only the text between the markers; the page without them is refused and left as it was |
| datasheet/garbled.csv, nocorner.csv, wrongcolumns.csv | a value that is not a number, a `where` that names no corner, other columns | refused, the message naming the file |
