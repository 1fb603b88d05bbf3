# bomvar: 24 GHz variable-gain LNA macro on IHP SG13G2, datasheet

## 1. Description

bomvar is a variable-gain low-noise amplifier hard macro for a radar imaging sensor chip on IHP
SG13G2: 50 ohm single-ended in, 100 ohm differential out, six gain codes 3 dB apart over 15 dB,
with the S21 phase held within 8 degrees over the codes, so that an array's beam does not steer
when its gain changes. A gain code is latched on a chirp-boundary strobe by the macro's
sequencer, which moves the steering array make-before-break, one segment at a time. A second,
passive stage after the buffer takes a fine gain setting of 0 to 2.5 dB in 0.5 dB steps within
each code, so the gain word g = 6 code + fine sets 36 gains about 0.5 dB apart, the phase still
within 8 degrees over all of them.

Each of the steering array's 28 unit slices a side has a signal cascode and a dump cascode of
equal size, driven by complementary bases, so every emitter node always sees one conducting
device and its capacitance does not move with the code. The collector line's capacitance, which
does move, is cancelled in part by a junction per slice that appears when the slice is dumped.
The design, its budgets and the reasons for its sizes are in bomvar design (doc/design.md).

## 2. Block diagram

The macro's blocks and its signal path:

```
                 vdd -- load L (Q=10) -----+-- cp -- [bomvar_buffer] -- MIM -- L (step-up) --+-- [bomvar_fine] -- MIM -- L (coil) -- outp
                                           |                                   0 to 2.5 dB, fine_en[4:0]     > 100 ohm diff
 rfin -- C --[balun]-- inp -- 28 input units -- xp -- 28 x R_u -- signal cascode -- cp  (cn, outn alike)
 50 ohm      (Q=10)     ^        |                             \- dump cascode --- vdd
                  ct: vbias,     Le (Q=10)          segments of 8 6 4 3 2 units + 5 fixed
                  R + C          |
                                gnd
 sig_en, dump_en (vddd) --> [bomvar_switch: level shift, invariant, PMOS selectors] --> sb[i], db[i]
 iref --> [bomvar_bias] --> vbias (balun centre tap), vb_on, vb_off, vbuf (buffer sinks)
 code, fine, strobe --> [bomvar_seq: latch, make-before-break] --> sig_en[4:0], dump_en[4:0], fine_en[4:0]
```

The blocks and where each is held:

| block | cell or file | what |
|---|---|---|
| input stage and steering array | bomvar_core (xschem; drawn by layout/bomvar_core.py) | 2 x 28 npn13G2 input units, a poly ballast, a signal and a dump cascode and a compensation junction per unit, dummies; common-centroid |
| cascode switches | bomvar_switch (xschem) | level shifters vddd to vdd and sg13_hv PMOS selectors; a dump base is on whenever its signal base is off, vddd absent too |
| bias | bomvar_bias (xschem) | iref mirror: input bias, vb_on and vb_off with reservoirs, the buffer's sink bias |
| output buffer | bomvar_buffer (xschem, drawn) | differential emitter followers, 1.5 mA a side, MIM DC blocks |
| output step-up | bomvar_stepup (spice/passives.spice) | a 200 pH series spiral a side (Q = 10, lumped) from each DC block to the fine stage: with the stage's input capacitance, the followers' 26 to 52 ohm a side up to 100 ohm differential |
| fine gain stage | bomvar_fine (xschem) | a switched bridged-T a side, 0 to 2.5 dB in 0.5 dB steps, matched to 100 ohm in every setting; MIM DC blocks at its outputs |
| output coil | bomvar_outcoil (spice/passives.spice) | a 150 pH series spiral a side (Q = 10, lumped) from the stage's DC blocks to the pins |
| passives | spice/passives.spice | balun with centre tap, Le pair, load spirals; lumped, Q = 10, not drawn |
| top level | spice/bomvar.spice | the above, wired |
| sequencer | logic/bomvar_seq.sv | synthesisable SystemVerilog, 100 MHz at vddd |

## 3. Ports and bit map

The macro's ports (spice/bomvar.spice):

| port | direction | what |
|---|---|---|
| rfin | in | RF input, 50 ohm single-ended, AC-coupled inside |
| outp, outn | out | RF output, 100 ohm differential, MIM DC blocks inside |
| vdd | supply | analog supply, 1.5 V +- 5 % |
| vddd | supply | logic supply, 1.2 V +- 10 %: the level shifters' input side and the sequencer |
| gnd | supply | ground |
| iref | in | reference current, 180 uA, from the chip's PMOS mirror at vdd; the pin sits about one Vbe above gnd; the rows are met at 180 uA; S21 at code 0 and NF at slow_hot fail their rows with iref 20 % low |
| sig_en[4:0], dump_en[4:0] | in, vddd levels | per segment: signal path on, dump path on; driven by the sequencer |
| fine_en[4:0] | in, vddd levels | the fine gain setting, thermometer-coded: fine_en[k] = 1 for fine > k; all 0 is full gain; driven by the sequencer |

The sequencer's ports (logic/bomvar_seq.sv; parameter OVERLAP, 3 cycles):

| port | direction | what |
|---|---|---|
| clk | in | 100 MHz clock |
| rst_n | in | asynchronous reset, active low, released through a two-flop synchroniser |
| strobe | in | chirp-boundary strobe: the word (code and fine) is taken on a rising clock edge with strobe high |
| code[2:0] | in | gain code: 0 = maximum gain, 5 = minimum; 6 and 7 are refused |
| fine[2:0] | in | fine setting: 0 to 5, 0.5 dB steps within the code; 6 and 7 are refused |
| sig_en[4:0], dump_en[4:0], fine_en[4:0] | out | to the macro's pins of the same names |
| busy | out | high from a change's first make to its last break (and one edge more when a fine setting strobed during the change is left to move) |
| code_err | out | high after a refused code or fine setting, until the next valid strobe |

One bit map holds for sig_en, dump_en and the base nets sb and db; code k (0 = maximum gain)
puts bits 0 to k-1 on the dump path:

| bit | units a side | code on which it goes to the dump path |
|---|---|---|
| 0 | 8 | 1 and above |
| 1 | 6 | 2 and above |
| 2 | 4 | 3 and above |
| 3 | 3 | 4 and above |
| 4 | 2 | 5 |
| (none) | 5, fixed, always on the signal path | never |

The units on the signal path are then 28, 20, 14, 10, 7 and 5 for codes 0 to 5. Reset and
power-up give code 5; for every bit, sig_en[i] | dump_en[i] holds at every clock cycle.

The fine gain word: fine (0 to 5) takes 0.5 dB steps within each code's 3 dB, fine_en[k] = 1
for fine > k; the gain setting g = 6 code + fine runs from 0 (maximum gain) to 35, nominally
-0.5 g dB from g = 0. `make word CORNER=...` prints the 36 settings' S21, phase, S11 and S22
at a corner.

## 4. Supplies and operating range

The macro is specified over five corners, the kit's process corners with the supplies and
temperatures below; every row holds at every corner unless the table in section 5 says
otherwise:

| corner | process (MOS, R, C, HBT) | vdd | vddd | temperature |
|---|---|---|---|---|
| tt | typical | 1.5 V | 1.2 V | 27 C |
| slow_cold | ss, wcs | 1.425 V | 1.08 V | -20 C |
| slow_hot | ss, wcs | 1.425 V | 1.08 V | 85 C |
| fast_cold | ff, bcs | 1.575 V | 1.32 V | -20 C |
| fast_hot | ff, bcs | 1.575 V | 1.32 V | 85 C |

At tt the macro draws 19.5 mW in the CI run of section 5 (input stage 2 x 4.5 mA, buffer
2 x 1.5 mA, bias with iref; the switch cell's static current is microamperes, and the
sequencer's is not counted). The iref pin needs at least 0.3 V of headroom under vdd for the
chip's PMOS mirror (0.55 V at slow_cold in that run). Either supply may come up first: with
vddd absent every segment sits on its dump path (code 5).

## 5. Results

Every row is checked by signoff (signoff/bomvar.toml, with the specification's rows from the
locked signoff/bomvar.limits.toml) at every corner, on the extracted core and the extracted
buffer with their lines' series R and L and the extracted bias and switch cells; the fine
stage is simulated from its schematic, with 5 fF line estimates a side at its ports; with its
drawing in place the macro fails S22 at slow_hot, the word's F5 span, and S21 at code 0 with
every spiral 10 % high at slow_hot. "tt" is the typical corner's figure, "worst" the worst of
the five corners and where it fell (for a row bounded on both sides, its least and greatest);
the step sigmas are over 30 fixed-seed mismatch samples. Rows not met or not built are
listed in signoff/pending and in section 8.

<!-- results table: written by python/datasheet_table.py, not edited -->

The table below is generated by python/datasheet_table.py from signoff's values.csv of the CI run of 2026-12-23 on 554d982 (8 cores, alone).

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| S21 at code 0 | >= 10 dB | 16.06 dB | 12.25 dB (slow_hot) | met |
| smallest step | 2.5 to 3.5 dB | 2.873 dB | 2.827 / 2.892 dB (slow_hot / fast_cold) | met |
| largest step | 2.5 to 3.5 dB | 3.134 dB | 3.098 / 3.134 dB (fast_cold / tt) | met |
| range, code 0 less code 5 | 14 to 16 dB | 15.03 dB | 14.87 / 15.03 dB (slow_hot / tt) | met |
| S21 phase spread over the codes | <= 8 deg | 2.193 deg | 2.758 deg (fast_cold) | met |
| S11, worst code | <= -7 dB | -23.29 dB | -17.24 dB (fast_cold) | met |
| S22 (the 100 ohm output), worst code | <= -10 dB | -32.96 dB | -14.20 dB (slow_hot) | met |
| NF at code 0 | <= 5.5 dB | 3.592 dB | 5.172 dB (slow_hot) | met |
| step sigma, worst of the five steps (30 samples) | <= 0.2 dB | 0.04180 dB | 0.04396 dB (slow_hot) | met |
| supply power | <= 22 mW | 19.50 mW | 19.50 mW (tt) | met, at tt |
| model S21 error, worst code | <= 0.5 dB | 0.02892 dB | 0.03073 dB (fast_cold) | met |
| input P1dB at code 0 (stretch) | >= -20 dBm | -26.96 dBm | -26.96 dBm (tt) | not met (stretch) |
| K, 0.1 to 100 GHz | >= 1 | 532.8 | 304.5 (fast_cold) | met |
| mu, 0.1 to 100 GHz | >= 1 | 1.002 | 1.002 (slow_cold) | met |
| sequencer bench failures | <= 0 failures | 0 failures | 0 failures (tt) | met, at tt |
| sequencer setup slack, worse of the slow and fast library | >= 0 ns | 4.231 ns | 4.231 ns (tt) | met, at tt |
| sequencer hold slack, worse of the slow and fast library | >= 0 ns | 0.08870 ns | 0.08870 ns (tt) | met, at tt |
| sequencer routing violations | <= 0 violations | 0 violations | 0 violations (tt) | met, at tt |
| sequencer: routed netlist in its bench, failures | <= 0 failures | 0 failures | 0 failures (tt) | met, at tt |
| one slice's on minus off output capacitance | -0.15 to 0.15 fF | 0.03032 fF | 0.005074 / 0.07763 fF (fast_cold / slow_hot) | met |
| iref pin's headroom under vdd | >= 0.3 V | 0.6789 V | 0.5542 V (slow_cold) | met |
| kick ring-down, late over early | <= 0.1 | 0.009100 | 0.009806 (fast_hot) | met |
| kick bench's reference tank | >= 0.9 | 1.042 | 1.041 (slow_cold) | met |
| switch cell: base nets off their rail | <= 0 nets | 0 nets | 0 nets (tt) | met |
| switch cell: static vdd current | <= 30 uA | 7.215 uA | 11.21 uA (fast_cold) | met |
| power-up: input Vce | >= 0.4 V |  | 0.5010 V (slow_cold) | met, at slow_cold |
| power-up: segments off their dump path | <= 0 checks |  | 0 checks (slow_cold) | met, at slow_cold |
| code change: gain settled to 0.1 dB | <= 300 ns | 233.5 ns | 253.8 ns (slow_hot) | met |
| code change: vb_on, vb_off excursion | <= 30 mV | 12.42 mV | 14.74 mV (slow_cold) | met |
| code change: input Vce | >= 0.4 V | 0.6210 V | 0.4940 V (slow_cold) | met |
| code change: fine_en after code and fine together (7 is fine 3) | 7 to 7 | 7.000 | 7.000 / 7.000 (fast_cold / tt) | met |
| code change: fine_en after fine alone during a walk (1 is fine 1) | 1 to 1 | 1.000 | 1.000 / 1.000 (fast_cold / tt) | met |
| bias loop: phase margin | >= 45 deg | 65.71 deg | 62.24 deg (fast_hot) | met |
| bias cell alone, after a 1 ms vdd ramp: off its operating point | <= 5 mV | 9.02e-05 mV | 0.000103 mV (fast_cold) | met |
| spirals 10 % low: S21 at code 0 | >= 10 dB | 12.33 dB | 10.70 dB (fast_hot) | met |
| spirals 10 % low: smallest step | >= 2.5 dB | 2.886 dB | 2.864 dB (slow_hot) | met |
| spirals 10 % low: largest step | <= 3.5 dB | 3.118 dB | 3.151 dB (slow_hot) | met |
| spirals 10 % low: range | 14 to 16 dB | 14.97 dB | 14.89 / 15.07 dB (fast_cold / slow_hot) | met |
| spirals 10 % low: phase spread | <= 8 deg | 2.952 deg | 3.010 deg (slow_cold) | met |
| spirals 10 % low: NF at code 0 | <= 5.5 dB | 3.947 dB | 5.406 dB (slow_hot) | met |
| spirals 10 % high: S21 at code 0 | >= 10 dB | 16.56 dB | 10.16 dB (slow_hot) | met |
| spirals 10 % high: smallest step | >= 2.5 dB | 2.843 dB | 2.814 dB (slow_hot) | met |
| spirals 10 % high: largest step | <= 3.5 dB | 3.105 dB | 3.120 dB (fast_hot) | met |
| spirals 10 % high: range | 14 to 16 dB | 14.90 dB | 14.64 / 14.97 dB (slow_hot / fast_hot) | met |
| spirals 10 % high: phase spread | <= 8 deg | 1.411 deg | 2.459 deg (fast_cold) | met |
| spirals 10 % high: NF at code 0 | <= 5.5 dB | 3.504 dB | 5.323 dB (slow_hot) | met |
| fine stage: its input reflection's change over the settings | <= 0.05 | 0.02954 | 0.05165 (fast_cold) | not met |
| fine stage alone: smallest step | 0.3 to 0.7 dB | 0.4772 dB | 0.4763 / 0.4846 dB (fast_cold / slow_hot) | met |
| fine stage alone: largest step | 0.3 to 0.7 dB | 0.5032 dB | 0.5032 / 0.5285 dB (tt / slow_hot) | met |
| model's input P1dB less the transistors' (tt) | <= 0.5 dB | 0.4341 dB | 0.4341 dB (tt) | met, at tt |
| word: smallest fine step | 0.3 to 0.7 dB | 0.4892 dB | 0.4832 / 0.4897 dB (slow_hot / fast_cold) | met |
| word: largest fine step | 0.3 to 0.7 dB | 0.5146 dB | 0.5104 / 0.5245 dB (fast_cold / slow_hot) | met |
| word: fine total F5, smallest over the codes | 2.45 to 2.65 dB | 2.501 dB | 2.493 / 2.501 dB (fast_hot / tt) | met |
| word: fine total F5, largest over the codes | 2.45 to 2.65 dB | 2.501 dB | 2.494 / 2.501 dB (fast_hot / tt) | met |
| word: smallest step g to g+1 | 0.2 to 0.8 dB | 0.3725 dB | 0.3261 / 0.3940 dB (slow_hot / fast_cold) | met |
| word: largest step g to g+1 | 0.2 to 0.8 dB | 0.6328 dB | 0.5998 / 0.6350 dB (fast_cold / slow_cold) | met |
| word: phase spread over the 36 settings | <= 8 deg | 2.880 deg | 3.650 deg (fast_cold) | met |
| word: S11, worst setting | <= -7 dB | -23.29 dB | -17.24 dB (fast_cold) | met |
| word: S22, worst setting | <= -10 dB | -23.87 dB | -14.20 dB (slow_hot) | met |

<!-- end of the results table -->

mu's worst falls at 0.1 GHz, where the output's DC blocks put |S22| near 1. The input P1dB is
the model's (the stretch row, unmet, as the design review, R9, expected), its compression
fitted into the buffer's 24 GHz load; the row p1db_model holds it within 0.5 dB of a 24 GHz
transient of the whole macro's transistors at tt (bomvar design, 7). The sequencer's flow rows
are one run at the two library corners: setup slack 4.23 ns at the slow one and 4.85 ns at
the fast one, hold slack 0.29 ns and 0.089 ns. In the same run each drawn cell passed its
own sign-off, DRC clean and LVS matched: the core (signoff/core.toml), its gain phase spread
over the codes 3.09 deg at worst (tt; bound 4 deg); the buffer (signoff/buffer.toml), its gain
into 100 ohm through the step-up's spirals -6.15 dB at worst (slow_hot; bound -7 dB), its
planted drawing fault caught by LVS; the bias cell (signoff/bias.toml), vb_on less vb_off
251.8 mV at worst (fast_cold; bound 220 mV); the switch cell (signoff/switch.toml), its base
nets within 2.9 mV of their rails at worst (slow_hot; bound 10 mV); the fine stage
(signoff/fine.toml), its span from fine 0 to fine 5 alone between 100 ohm ports 2.21 dB at
worst (fast_cold; bounds 2.2 to 2.8 dB). The model S21 error is
the worst of the 36 gain settings; the word's rows are the model bench's whole-macro run of
the 36 settings, the fine stage's input match the fine bench's (bomvar design, 11). CI's cost
is in section 8 and on the front page (README.md, 4).

The bias cell's helper loop has a phase margin of 62.2 deg at worst (fast_hot), from Tian's
probe at its sense device with the macro around it, and the cell alone starts from a 1 ms vdd
ramp at every corner (bomvar design, 10). The spirals' rows hold every row of the
specification with every spiral's L and own C 10 % low and high (bomvar design, 4), with the
fine stage's schematic.

The code-change rows of the same run, at each corner (bench codechange):

| corner | gain settled to 0.1 dB | vb_on, vb_off excursion | input Vce |
|---|---|---|---|
| tt | 233.5 ns | 12.4 mV | 0.621 V |
| slow_cold | 243.1 ns | 14.7 mV | 0.494 V |
| slow_hot | 253.8 ns | 11.7 mV | 0.592 V |
| fast_cold | 219.5 ns | 12.4 mV | 0.663 V |
| fast_hot | 228.8 ns | 11.1 mV | 0.764 V |

The gain word at tt and at slow_hot, the corner of least gain (the model bench's run of the
whole macro at each of the 36 settings, 24 GHz; phase relative to setting 0; `make word CORNER=...` prints
it with S11 and S22 at any corner):

<!-- word table: written by python/datasheet_table.py --word, not edited -->

The table below is generated by python/datasheet_table.py --word from the model bench's files of the CI run of 2026-12-23 on 554d982.

| g | code | fine | S21 tt | phase tt | S21 slow_cold | phase slow_cold | S21 slow_hot | phase slow_hot | S21 fast_cold | phase fast_cold | S21 fast_hot | phase fast_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 16.06 dB | 0.00 deg | 15.41 dB | 0.00 deg | 12.25 dB | 0.00 deg | 16.40 dB | 0.00 deg | 14.60 dB | 0.00 deg |
| 1 | 0 | 1 | 15.55 dB | -0.40 deg | 14.89 dB | -0.40 deg | 11.73 dB | -0.51 deg | 15.89 dB | -0.47 deg | 14.08 dB | -0.45 deg |
| 2 | 0 | 2 | 15.03 dB | -0.69 deg | 14.38 dB | -0.68 deg | 11.21 dB | -0.88 deg | 15.38 dB | -0.84 deg | 13.58 dB | -0.79 deg |
| 3 | 0 | 3 | 14.54 dB | -0.66 deg | 13.89 dB | -0.66 deg | 10.72 dB | -0.93 deg | 14.88 dB | -0.89 deg | 13.08 dB | -0.81 deg |
| 4 | 0 | 4 | 14.05 dB | -0.59 deg | 13.40 dB | -0.58 deg | 10.24 dB | -0.92 deg | 14.39 dB | -0.89 deg | 12.59 dB | -0.79 deg |
| 5 | 0 | 5 | 13.56 dB | -0.47 deg | 12.91 dB | -0.45 deg | 9.75 dB | -0.84 deg | 13.90 dB | -0.84 deg | 12.10 dB | -0.71 deg |
| 6 | 1 | 0 | 13.03 dB | -0.61 deg | 12.33 dB | -0.23 deg | 9.21 dB | 0.57 deg | 13.47 dB | -0.70 deg | 11.62 dB | -0.56 deg |
| 7 | 1 | 1 | 12.51 dB | -1.01 deg | 11.82 dB | -0.63 deg | 8.68 dB | 0.06 deg | 12.96 dB | -1.17 deg | 11.10 dB | -1.01 deg |
| 8 | 1 | 2 | 12.00 dB | -1.29 deg | 11.31 dB | -0.92 deg | 8.17 dB | -0.31 deg | 12.46 dB | -1.53 deg | 10.60 dB | -1.34 deg |
| 9 | 1 | 3 | 11.51 dB | -1.27 deg | 10.82 dB | -0.89 deg | 7.68 dB | -0.36 deg | 11.96 dB | -1.59 deg | 10.10 dB | -1.37 deg |
| 10 | 1 | 4 | 11.02 dB | -1.20 deg | 10.33 dB | -0.82 deg | 7.19 dB | -0.35 deg | 11.46 dB | -1.59 deg | 9.61 dB | -1.34 deg |
| 11 | 1 | 5 | 10.53 dB | -1.07 deg | 9.84 dB | -0.68 deg | 6.71 dB | -0.27 deg | 10.97 dB | -1.53 deg | 9.12 dB | -1.26 deg |
| 12 | 2 | 0 | 9.89 dB | -0.83 deg | 9.20 dB | -0.34 deg | 6.11 dB | 0.92 deg | 10.37 dB | -1.08 deg | 8.49 dB | -0.80 deg |
| 13 | 2 | 1 | 9.38 dB | -1.23 deg | 8.69 dB | -0.74 deg | 5.58 dB | 0.41 deg | 9.86 dB | -1.55 deg | 7.98 dB | -1.25 deg |
| 14 | 2 | 2 | 8.87 dB | -1.51 deg | 8.18 dB | -1.03 deg | 5.06 dB | 0.05 deg | 9.36 dB | -1.91 deg | 7.47 dB | -1.59 deg |
| 15 | 2 | 3 | 8.37 dB | -1.49 deg | 7.69 dB | -1.01 deg | 4.58 dB | -0.01 deg | 8.86 dB | -1.97 deg | 6.98 dB | -1.61 deg |
| 16 | 2 | 4 | 7.88 dB | -1.42 deg | 7.20 dB | -0.93 deg | 4.09 dB | 0.01 deg | 8.37 dB | -1.97 deg | 6.49 dB | -1.59 deg |
| 17 | 2 | 5 | 7.39 dB | -1.30 deg | 6.71 dB | -0.80 deg | 3.61 dB | 0.08 deg | 7.88 dB | -1.91 deg | 6.00 dB | -1.51 deg |
| 18 | 3 | 0 | 6.98 dB | -1.02 deg | 6.31 dB | -0.55 deg | 3.23 dB | 0.96 deg | 7.46 dB | -1.41 deg | 5.56 dB | -1.03 deg |
| 19 | 3 | 1 | 6.46 dB | -1.42 deg | 5.79 dB | -0.95 deg | 2.71 dB | 0.46 deg | 6.95 dB | -1.89 deg | 5.05 dB | -1.48 deg |
| 20 | 3 | 2 | 5.95 dB | -1.71 deg | 5.28 dB | -1.24 deg | 2.19 dB | 0.09 deg | 6.44 dB | -2.25 deg | 4.54 dB | -1.82 deg |
| 21 | 3 | 3 | 5.46 dB | -1.69 deg | 4.79 dB | -1.22 deg | 1.70 dB | 0.03 deg | 5.94 dB | -2.31 deg | 4.05 dB | -1.84 deg |
| 22 | 3 | 4 | 4.96 dB | -1.61 deg | 4.30 dB | -1.14 deg | 1.22 dB | 0.05 deg | 5.45 dB | -2.31 deg | 3.56 dB | -1.82 deg |
| 23 | 3 | 5 | 4.47 dB | -1.49 deg | 3.81 dB | -1.01 deg | 0.73 dB | 0.13 deg | 4.96 dB | -2.25 deg | 3.07 dB | -1.74 deg |
| 24 | 4 | 0 | 3.91 dB | -1.45 deg | 3.26 dB | -1.05 deg | 0.21 dB | 0.63 deg | 4.38 dB | -1.96 deg | 2.48 dB | -1.49 deg |
| 25 | 4 | 1 | 3.39 dB | -1.85 deg | 2.74 dB | -1.45 deg | -0.31 dB | 0.12 deg | 3.87 dB | -2.43 deg | 1.97 dB | -1.94 deg |
| 26 | 4 | 2 | 2.88 dB | -2.14 deg | 2.23 dB | -1.74 deg | -0.83 dB | -0.24 deg | 3.36 dB | -2.79 deg | 1.46 dB | -2.27 deg |
| 27 | 4 | 3 | 2.39 dB | -2.12 deg | 1.74 dB | -1.72 deg | -1.32 dB | -0.30 deg | 2.86 dB | -2.85 deg | 0.97 dB | -2.30 deg |
| 28 | 4 | 4 | 1.90 dB | -2.04 deg | 1.25 dB | -1.64 deg | -1.80 dB | -0.28 deg | 2.37 dB | -2.85 deg | 0.48 dB | -2.27 deg |
| 29 | 4 | 5 | 1.41 dB | -1.92 deg | 0.77 dB | -1.51 deg | -2.29 dB | -0.20 deg | 1.88 dB | -2.79 deg | -0.01 dB | -2.20 deg |
| 30 | 5 | 0 | 1.03 dB | -2.19 deg | 0.41 dB | -1.88 deg | -2.61 dB | -0.10 deg | 1.49 dB | -2.76 deg | -0.40 dB | -2.23 deg |
| 31 | 5 | 1 | 0.52 dB | -2.59 deg | -0.11 dB | -2.28 deg | -3.14 dB | -0.61 deg | 0.98 dB | -3.23 deg | -0.91 dB | -2.68 deg |
| 32 | 5 | 2 | 0.01 dB | -2.88 deg | -0.62 dB | -2.57 deg | -3.66 dB | -0.97 deg | 0.47 dB | -3.59 deg | -1.42 dB | -3.01 deg |
| 33 | 5 | 3 | -0.48 dB | -2.86 deg | -1.11 dB | -2.55 deg | -4.14 dB | -1.03 deg | -0.03 dB | -3.65 deg | -1.92 dB | -3.04 deg |
| 34 | 5 | 4 | -0.98 dB | -2.78 deg | -1.60 dB | -2.47 deg | -4.63 dB | -1.01 deg | -0.52 dB | -3.65 deg | -2.41 dB | -3.01 deg |
| 35 | 5 | 5 | -1.47 dB | -2.66 deg | -2.09 dB | -2.34 deg | -5.11 dB | -0.93 deg | -1.01 dB | -3.59 deg | -2.90 dB | -2.93 deg |

<!-- end of the word table -->

Figure 4 shows the same at tt against the setting: S21 and its phase relative to g = 0, the
joins between codes marked (python/plots.py from the word bench's run at tt, by `make plots`).

![Figure 4: the gain word at tt, S21 and phase against the setting](word.png)

Figure 1 shows S21 against frequency for each code at tt: magnitude, phase, and each code's
phase less code 0's, whose spread at 24 GHz is the phase spread row. It was drawn by `make
plots` (the plots bench, benches/plot_s21.sp, by `signoff sim signoff/bomvar.toml plots
codechange --corner tt -j 2`, then python/plots.py), the core extracted.

![Figure 1: S21 per gain code, 18 to 30 GHz, tt](s21.png)

**The technique side by side.** bomvar's steering array (each unit a signal and an equal dump
cascode, so the unit's node sees one conducting device of one size at every code, and a
compensation junction that stands in for an on cascode's Cbc) against the plain
current-steering form that the specification says fails (each segment switched off at its
signal cascode, with no dump cascode), both from the same schematic slices: the plain form is
benches/compare/plain_steering.patch (each slice without its dump cascode and its
compensation junction), applied to a copy. In both copies every cell is simulated from its
schematic, with the drawn core's wiring lumped on its ports (cp, cn 110 fF, ep, en 63 fF,
inp, inn 40 fF, from signoff's extraction of the core), so S21 is below the drawn macro's.
Made by `benches/compare/plain_steering.sh` (run once outside CI, on the tree of this
section's CI run; the codes bench at each corner), at 24 GHz:

| form | corner | S21 at code 0 | phase spread over the codes | S11 over the codes |
|---|---|---|---|---|
| bomvar | tt | 14.38 dB | 0.81 deg | -18.23 to -17.24 dB |
| bomvar | slow_hot | 13.23 dB | 1.65 deg | -19.98 to -18.32 dB |
| bomvar | fast_cold | 14.38 dB | 0.65 deg | -14.69 to -14.27 dB |
| plain | tt | 8.04 dB | 18.14 deg | -28.83 to -17.50 dB |
| plain | slow_hot | 5.90 dB | 17.18 deg | -22.37 to -18.58 dB |
| plain | fast_cold | 9.57 dB | 18.33 deg | -34.90 to -14.38 dB |

The plain form's phase spread is over twice the specification's 8 deg at every corner, and
its input match moves by up to 20 dB between codes: a segment switched off at its signal
cascode takes its units' current and their collector-side capacitance out of the line, so
the load's tuning and the input devices' operating point move with the code. bomvar's array
holds both within 1.7 deg and 1.7 dB.

## 6. Code changes

A strobe taken on a clock edge starts a change at once: the sequencer walks the gain through
every code between the old and the new one, one segment a slot of OVERLAP + 1 = 4 cycles. In
each slot the segment's new enable rises first and its old one falls OVERLAP = 3 cycles (30 ns)
later, so each segment's current always has a path; a change of k codes keeps busy high for
4k - 1 cycles, 190 ns for code 0 to 5. A strobe during a change is taken after it (the last
one wins); codes 6 and 7 are refused and raise code_err, as are fine settings 6 and 7.

The strobe takes the whole word. fine_en moves once a change: with the first make when the code
changes, on the strobe's own edge when only fine changes (no busy cycle: every fine setting is
matched, so there is no order to keep), and, when a strobe during a change leaves a word that
differs from the one reached in fine alone, on the edge after the change's last break, busy
held high until then. The code-change bench runs such a word in the same transient (code 5,
fine 1, 60 ns into the walk from code 0 to 5) and checks the fine stage's enables after it.

The gain is within 0.1 dB of its final value at most 254 ns after the strobe's edge over the
five corners (section 5, the CI run of 47706cf, the switch cell extracted; 236 ns on its
schematic), 30 to 64 ns after the last break; vb_on and vb_off move by at most 15 mV, and the input devices keep at least 0.49 V of Vce. The gain is read as the share of the
input devices' current that reaches the signal cascodes, which sets the gain at constant input
gm (bomvar design, 9). Figure 2 shows the four changes at tt (the codechange bench's run in
`make plots`, as figure 1): the gain proxy, the two rails less their values at the start, and
the input devices' Vce.

![Figure 2: codes 5 to 0 to 1 to 0 to 5 through the sequencer's RTL, tt](codechange.png)

## 7. Layout

The drawn core (input units, ballasts, cascode pairs, compensation, bypass MIMs and dummies) is
396.4 x 91.5 um, 36,271 um2 (as `make layout` reports it): 30 columns a side (28 units and a
dummy at each end) at an 11.6 um pitch, common-centroid, the P and N rows mirrored, each
unit's signal and dump device side by side and wired alike, a grounded TopMetal1 shield
between each collector line and its emitter line. The drawn buffer (followers, sinks, base
stoppers and DC blocks, P and N mirrored about its axis) is 68.3 x 62.0 um, 4,235 um2. The
drawn bias cell (the reference, the rail followers, the helper loop's PMOS mirror, the
reservoir and bypass MIMs) is 302.0 x 124.2 um, 37,508 um2; the drawn switch cell (five
segments alike, the selectors at one end of each, the level shifters away from them) 134.1 x
215.7 um, 28,919 um2; the drawn fine stage (P and N halves mirrored about the shunt stacks, the
bridge's 70 fingers in one row a side between TopMetal1 bars) 136.5 x 76.0 um, 10,374 um2.
DRC and LVS of each: signoff/core.toml, signoff/buffer.toml, signoff/bias.toml,
signoff/switch.toml and signoff/fine.toml (results below from the CI run named in section 5);
every bench of the macro simulates the first four capacitance-only extractions, with the
series R and L of the core's and the buffer's lines from their drawn length and width. The
fine stage's drawing adds about 30 fF a side at its RF ports, which the output network does
not absorb yet: the macro's benches simulate its schematic with 5 fF estimates a side
(design failures, 74). The lines between the cells and the passives are not drawn. Figure 3 is the core's picture, drawn by `make layout PNG=doc/layout.png` (also
made by `make plots`).

![Figure 3: the drawn core](layout.png)

## 8. Not met or not built

What is not met or not built is listed in signoff/pending, which `make test` prints:

| item | state |
|---|---|
| input P1dB (stretch row p1db) | unmet at every corner: -26.96 dBm at tt and at worst, -24.52 dBm at best (slow_hot), in the CI run of section 5 (554d982), against -20 dBm, with the model's compression fitted into the buffer's 24 GHz load (the review of the drawn buffer and the gain word, L1). Out of reach by analysis (the design review, R9): the specification's 1.5 mA follower clips at about -9.6 dBm out into 100 ohm, so -20 dBm in would need at most about 10.4 dB of S21 at every corner, below the gain row's 10 dB at the corners with the least gain. The row gates nothing and is not bought by weakening another |
| direct operating points | every operating point still takes one dynamic gmin stepping: out of reach after three recorded attempts (design failures, 19 and 41), since the kit's npn13G2 model meets a NaN at the first iteration on devices whose Vbe is 0 or reverse, as the compensation junctions are by design. CI stays within its time (section 5) |
| the drawn fine stage in the macro's benches, the lines between the cells, the macro's assembly and views | not built (later work): the bias, switch and fine-stage cells are drawn (signoff/bias.toml, signoff/switch.toml, signoff/fine.toml); the fine stage is simulated from its schematic, since its drawing's 30 fF a side needs the output network redesigned (design failures, 74): with the present output network, the macro with the drawn stage fails S22 at slow_hot, the word's F5 span, and S21 at code 0 with every spiral 10 % high at slow_hot; the line from the core to the buffer is an estimate (10 fF a side), the fine stage's lines 5 fF a side at its input and output, the bias rails' lines 20 fF each (10 fF on vbuf), the base nets' lines 15 fF each |
| the collector line's residual within +-0.04 fF a unit at every corner | not met at slow_hot: +0.078 fF; the other corners +0.005 to +0.039 fF (bomvar design, 5; design failures, 52). The phase spread is under 3 deg at every corner (3.02 deg at slow_cold with every spiral 10 % low) |
| every row within a tenth of its margin on a 16 um halo extraction | run on the drawing before the fine stage, not repeated since; not met there for two figures at slow_hot with the spirals 10 % high, both moving toward their limits' safe side: NF 5.310 to 5.282 dB (0.15 of its margin), S21 11.14 to 11.27 dB (0.12); the other 131 within a tenth, the phase spread 2.19 deg at tt (5.67 on the unshielded drawing) (bomvar design, 5) |
| the fine stage's input reflection within 0.05 between settings | not met at fast_cold: 0.0516 (the other corners 0.016 to 0.030) in the CI run of section 5; the word's rows all hold; the signoff of the macro is therefore OPEN, not PASS (design failures, 61) |
| CI's CPU at 70 % of a293b16's, and within 25 minutes on 8 cores | not met: side by side on one 8-core machine, the CI run of 47706cf took 145.9 CPU-minutes against a293b16's 138.4 (105.4 %; 82.0 % for the cost changes alone, before the bias and switch cells were drawn); the run of ac6f6d2 alone took 28.4 minutes on 8 cores, on an earlier machine about half as fast; the run of 554d982 alone, on the machine of the 47706cf run, 21.1 minutes and 120.1 CPU-minutes; the run of 8b2483c (documents alone changed) alone on another 8-core machine, 29.7 minutes and 177.9 CPU-minutes (the pending list, ci-cpu and ci-time) |
| CI's CPU at 70 % of the earlier tree's | not met: 183.4 CPU-minutes (user 181.3, sys 2.1) against 185.8 (user 183.8, sys 2.0) for the earlier tree (the signed-off macro with the documents in doc/), the two .ci/run in fresh clones with an empty HOME at the same time on one 8-core machine, 47.6 minutes of wall time each: 98.7 %, not the 70 % aimed at. The steps bench is about half of either (150 mismatch samples, six operating points each, each with its dynamic gmin stepping), the kick bench now 20 % less, the stability bench a further lever (the pending list, ci-cpu) |

The per-column ladder of the drawn lines, run outside CI against the lumped R and L that every
bench uses, moves every step by 0.012 dB at most, the range by 0.017 dB and the phase spread by
0.12 deg, within a tenth of each margin, with the column order set from a column scan
(design failures, 40).
