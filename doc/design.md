# bomvar design

The design document of bomvar, a 24 GHz variable-gain LNA hard macro on IHP SG13G2: 50 ohm
single-ended in, 100 ohm differential out, six gain codes 3 dB apart, and an S21 phase held
within 8 degrees over the codes, so that an array's beam does not steer when its gain
changes. The limits are the specification's (its rows are checked by signoff from the locked
signoff/bomvar.limits.toml); this document fixes the blocks, ports, bit map, budgets and
layout, and the form of the project's files. Sizes and the reasons for them stand beside the
devices in the cells. The reviews shaped it: the design review (findings R1 to R9), the
second review of the design (cases 1 to 3), the review of the first cut (findings F1 to F11),
the review of the signed-off macro (G1 to G6) and the review of the later work (H1 to H5); the
design review table (doc/design_review.rst) gives each one's failing case, severity, fix and
the test or run that covers it.

## 1. Blocks

Each block is one leaf cell: an xschem schematic for the transistor-level cells, SPICE for
the levels above them, SystemVerilog for the sequencer. The signal path:

```
                 vdd -- Lload (Q=10) -------+-- cp -- [buffer] -- Cblk -- Lsu --+-- [fine stage] -- Cblk -- Lco -- outp
                                            |                                   (0 to 2.5 dB, fine_en)      > 100 ohm diff
 rfin --[balun]-- inp -- Q_in (28 units) -- shared node (x)  (cn, outn likewise) -- outn
 50 ohm (Q=10)     ^          |                 |
             ct: bias, R+C    Le (Q=10)      R_u -- node_u --+-- sig cascode  (base sb[i]) -- cp
                              |                              +-- dump cascode (base db[i]) -- vdd
                             gnd             (x 28 unit slices a side: 8 6 4 3 2 + 5 fixed)
 sig_en, dump_en (vddd) --> [level shift, invariant, PMOS selectors] --> sb[i], db[i]
 iref --> [bias mirror] --> balun centre tap, vb_on, vb_off (low-impedance), buffer sinks
```

The blocks, their cells and what each holds:

| block | leaf cell | contents |
|---|---|---|
| input stage and steering array (the drawn core) | bomvar_core, bomvar_slice | 2 x 28 input units npn13G2 Nx=1, collectors tied per side; per unit a ballast R_u, a signal and a dump cascode (npn13G2 Nx=1, equal) and a phase-compensation capacitance; dummy units at both ends of each row; one MIM bypass per base net |
| cascode switches | bomvar_switch | per segment: level shifters vddd to vdd, the signal/dump invariant, two sg13_hv_pmos selectors per base net |
| bias mirror | bomvar_bias | iref into an npn13G2 reference: the input base bias (balun centre tap), vb_on and vb_off as low-impedance followers, the buffer sinks' bias |
| output buffer (drawn) | bomvar_buffer | differential emitter follower, 1.5 mA a side, npn13G2 sinks, small base stoppers, MIM DC blocks |
| output step-up | bomvar_stepup (spice/passives.spice) | a series spiral a side (200 pH, Q = 10, lumped) from each DC block's far plate (op, on) to the fine stage: with the stage's input capacitance in shunt, the follower's 26 to 52 ohm a side up to 50 |
| fine gain stage | bomvar_fine | a switched bridged-T a side, 0 to 2.5 dB in 0.5 dB steps, matched to 100 ohm differential in every setting; thermometer-coded sg13_lv_nmos fingers, MIM DC blocks at its outputs (section 11) |
| output coil | bomvar_outcoil (spice/passives.spice) | a series spiral a side (150 pH, Q = 10, lumped) from the stage's DC blocks to the pins: with the stage's output capacitance, a half-section to 50 ohm a side |
| passives (not drawn) | spice/passives.spice | balun with centre tap, Le pair, load pair; Q = 10 at 24 GHz, with no DC drop beyond a real spiral's |
| top | spice/bomvar.spice | the cells above, wired; the macro's ports |
| sequencer | logic/bomvar_seq.sv | latches the word (code and fine) on a strobe; thermometer decodes; make-before-break, one segment a slot; the fine stage's enables (section 8) |

**Segments.** Unit slices, not weighted devices, so every node of every segment is the same
per unit. 28 units a side: segments of 8, 6, 4, 3 and 2 units and a fixed share of 5 (weights
0.286, 0.214, 0.143, 0.107, 0.071 and 0.179, within 0.006 of the specification's 0.292,
0.208, 0.146, 0.104, 0.073 and 0.177; the exact three-digit weights would need 96 units a side,
too little current each). Nominal steps 2.92, 3.10, 2.92, 3.10 and 2.92 dB, range 14.96 dB.
The P and N sides share the base nets. The fixed share's dump cascode sits at vb_off for ever,
so its slices match the others.

**Ballast.** The kit's npn13G2 mismatch is a 10 % (1 sigma) area draw per instance, whatever
Nx: without ballast the smallest step (2 units on 5) has a sigma near 0.21 dB. A poly R_u with
I_u R_u about 1 V_T between the shared node and each unit's cascode pair halves the HBT term
(rppd draws 1.5 %): step sigma about 0.11 dB. It also raises the shared node's impedance to
about 13 ohm, so the input devices' Cmu is multiplied by about 3 (about 170 fF a side); the
gain, noise and match budgets carry it (the design review, R2). Every unit is its own
instance, never m=, since copies made with m share one mismatch draw.

**Complementary drive.** A signal base at vb_on and its dump base at vb_off, or the reverse;
vb_off = vb_on - 0.25 V leaves an off device below 1e-3 of the on one's current at 85 C.
vb_off is about 1.1 V, where an NMOS has 0.4 V of gate drive, so both selectors are PMOS. The
switch cell keeps the invariant itself: a dump base is at vb_on whenever its signal base is
not, for every input state and with vddd absent (the design review, R6). Unpowered and reset
both give code 5, every segment dumped (R5).

**Output-node phase.** The emitter nodes are constant by construction; the collector line is
not. An on signal cascode turns its Cbc current back into collector current through rb
(gm_eff x rb x Cbc), so on minus off is about 0.2 fF a unit, about 5 fF a side at code 5, and
costs omega x R_L x dC, about 5 deg at R_L = 120 ohm (the design review, R1); more with the
load that the drawn core leaves (about 200 ohm, below). Each unit
carries a compensation capacitance that appears when the unit is dumped: an npn13G2 junction
from the collector line to db[i], whose reverse bias falls by 0.25 V when the unit is dumped.
It is sized from a one-unit bench (Im Y22 / omega, on minus off, every corner) against the
phase row and the drawn capacitance together, no larger than the row needs, since it takes
tuning range (the review of the first cut, F3).

**Tuning.** The load resonates the collector line: compensation, cascode and buffer
capacitance and the wiring. The resonance is centred over the corners with the drawn
capacitance counted; the first cut peaked at 22.2 GHz at slow_hot and 25.4 GHz at fast_cold
(the review of the first cut, F2). The drawn collector line carries about 95 fF of wiring
(estimated at 30 fF before it was drawn), and with the load's Q fixed at 10 its parallel
resistance at resonance is Q / (omega C): the load is the spirals alone (133 pH, about
Q omega L = 200 ohm a side, no resistor beside them), centred so that code 0 peaks at 24.0 GHz
at slow_hot and 26.1 GHz at fast_cold; the input match (balun 480 / 520 pH, a 20 um MIM in
series at rfin, Le 20 pH) is set for noise on the drawn input and emitter lines. The lines
between the drawn cells, not drawn yet, carry an estimated wire load on every long net (F4),
and every plain resistor and capacitor of the macro is a kit device (F5).

**Reference.** iref comes from the chip's PMOS mirror at vdd. The pin sits at about one Vbe,
at least 0.3 V below vdd at every corner, and the benches feed it from a kit sg13_hv_pmos
mirror at vdd, never from an ideal source straight into the pin (the review of the first cut,
F1).

**Passives.** Q = 10 at 24 GHz, but a series R = omega L / Q is also a DC resistor: 1 ohm
under Le carries 4.5 mA and debiases the Vbe-referenced input pair by 10 to 20 %. The loss
is modelled so that it vanishes at DC (R across each L), with only a real spiral's DC
resistance in series (the design review, R3); each spiral carries its own capacitance.

**Headroom** (slow_cold: 1.425 V, -20 C, Vbe about 0.86 V). vb_on = vdd - V_x, V_x 0 to
0.05 V; the shared node is vb_on - Vbe - I_u R_u; the input device needs Vce >= 0.4 V there,
during a code change too. The buffer's emitters near 0.6 V leave >= 0.3 V on its sinks.

**Code changes.** The sequencer moves one segment per overlap slot. vb_on and vb_off are
driven by followers or held by reservoirs of at least 20 times the switched base-net
capacitance, so a make does not pull vb_on down (five nets at once would take 0.1 V off the
input Vce; the design review, R7). Gain within 0.1 dB of its final value 300 ns after the
strobe; overlap >= 5 tau of a base net, its rail's source impedance included.

**Stability.** The pair has no tail, so its common-mode gain is about its differential gain,
and a floating 100 ohm port leaves the output common mode open, where an emitter follower
driving only capacitance shows a negative input resistance. The balun's centre tap has a
series R + C and the followers have base stoppers. K and mu > 1 from 0.1 to 100 GHz,
differential and common mode, with the output common mode open, at 25 ohm and shorted, at
every corner (the design review, R8); a kick bench checks that a mode inside the macro, which
K and mu at the ports cannot show, decays.

## 2. Ports

The macro's ports, at the top level (spice/bomvar.spice):

| port | direction | what |
|---|---|---|
| rfin | in | RF input, 50 ohm single-ended, AC-coupled |
| outp, outn | out | RF output, 100 ohm differential, MIM DC blocks inside |
| vdd | supply | 1.5 V +- 5 % analog supply |
| vddd | supply | 1.2 V +- 10 % logic supply: the level shifters' input side and the sequencer |
| gnd | supply | ground |
| iref | in | reference current from the chip's PMOS mirror at vdd; the pin sits about one Vbe above gnd; the rows are met at 180 uA; S21 at code 0 and NF at slow_hot fail their rows with iref 20 % low |
| sig_en[4:0], dump_en[4:0] | in (vddd) | per segment: signal path on, dump path on (section 3) |
| fine_en[4:0] | in (vddd) | the fine stage's setting, thermometer-coded: fine_en[k] = 1 for fine > k (section 3); 0 gives the macro's full gain |

The sequencer's ports (logic/bomvar_seq.sv), synchronous to a 100 MHz clock at 1.2 V:

| port | direction | what |
|---|---|---|
| clk | in | 100 MHz clock |
| rst_n | in | asynchronous reset, released through a synchroniser |
| strobe | in | chirp-boundary strobe: latch code |
| code[2:0] | in | gain code, 0 = maximum gain, 5 = minimum; 6 and 7 are refused |
| fine[2:0] | in | fine setting, 0 to 5, 0.5 dB steps within the code; 6 and 7 are refused |
| sig_en[4:0], dump_en[4:0], fine_en[4:0] | out | to the macro's ports of the same names |
| busy | out | high while a change is moving segments |
| code_err | out | high after a refused code or fine setting, until the next valid strobe |

The benches' port convention: port 1 is rfin at 50 ohm; port 2 is a floating 100 ohm port
between outp and outn. Two grounded 50 ohm ports would pull the followers at DC, since a
port's z0 is stamped at DC too; where the single-ended form is needed (the stability bench's
common mode), the outputs go through DC blocks and the ports are paired as outp, outn before
rfin for scikit-rf's mixed-mode conversion (the design review, R4).

## 3. Bit map

One map, the same for sig_en, dump_en, sb and db, stated here and in the cells that use it:

| bit | segment | units a side |
|---|---|---|
| 0 | largest | 8 |
| 1 | | 6 |
| 2 | | 4 |
| 3 | | 3 |
| 4 | smallest | 2 |
| (none) | fixed share, always on the signal path | 5 |

Code k (0 = maximum gain) puts bits 0 to k-1 on the dump path; code 5 dumps all five. The
units on the signal path are then 28, 20, 14, 10, 7 and 5. Reset and power-up give code 5. For
every bit, sig_en[i] | dump_en[i] holds at every cycle, reset included. The sequencer's RTL
bench writes this map, as the RTL outputs it, into spice/codes.spice, which every SPICE bench
includes; signoff's rebuilt check compares the committed table with the one the RTL gives.

The fine stage's map: fine_en[k] = 1 for fine > k, k = 0 to 4 (a thermometer code); fine 0 (all
0) is the macro's full gain, fine 5 (all 1) 2.5 dB less. Bit k turns the bridge finger Bk off
and the shunt stack S(k+1) on (section 11). The gain setting is g = 6 code + fine, 0 to 35,
nominally -0.5 g dB from g = 0. The benches set fine by `.param fine` (benches/feed.inc).

## 4. Budgets

Each figure's target at the typical corner, its allowance at the worst corner, the
specification's limit and where the margin goes:

| figure | target tt | worst corner | limit | where it goes |
|---|---|---|---|---|
| S21 at code 0 | 13 dB | >= 11 dB (slow_hot) | >= 10 dB | the load's own Q (about 200 ohm a side on the drawn line); the Cmu Miller term costs about 1 dB |
| each step | 3.0 +- 0.15 dB | +- 0.25 dB | 3 +- 0.5 dB | quantisation 0.10, off leakage 0.01, residue 0.1 |
| range | 14.96 dB | 14.5 to 15.5 dB | 15 +- 1 dB | |
| phase spread | <= 2.5 deg | <= 4 deg extracted | <= 8 deg | output node residual 1.5, unit node symmetry 1, layout 1, leakage 0.1 |
| S11, every code | <= -12 dB | <= -9 dB | <= -7 dB | the input devices never switch; the match absorbs Cpi and the Miller Cmu |
| NF at code 0 | 4.0 dB | <= 4.8 dB (slow_hot) | <= 5.5 dB | balun 1.0, input stage 2.7 (Miller included), rest 0.3 |
| step sigma (30 samples) | <= 0.11 dB | <= 0.13 dB | <= 0.2 dB | ballast at 1 V_T |
| power (tt) | 18.8 mW | about 21 mW at fast_hot (no row) | <= 22 mW | input 2 x 4.5 mA, buffer 2 x 1.5 mA, bias <= 0.5 mA with iref; switches and logic static about 0 |
| input P1dB (stretch) | about -22.5 dBm | | >= -20 dBm | out of reach with the specification's 1.5 mA buffer, which clips at 150 mV into 100 ohm, about -11 dBm out; printed, unmet (the design review, R9) |
| model S21 error | <= 0.2 dB | <= 0.3 dB | <= 0.5 dB | |

**Crossings, run once outside CI** on the drawn core with its first 8 um neutralising plates
(2026-12-22, before the 12 um plates of design failures, 39), every row met in each:

- fast and hot on the low supplies (`signoff sim signoff/bomvar.toml codes noise power unit
  switch powerup stability --corner fast_hot --at vdd=1.425 --at vddd=1.08 --samples 0`):
  S21 14.49 dB, steps 2.90 to 3.09 dB, phase spread 3.33 deg, S11 -17.6 dB, NF 3.92 dB, K 141,
  unit_dc -0.088 fF, iref headroom 0.66 V, switch faults 0 at 6.4 uA, power-up Vce 0.62 V and
  no steering fault;
- slow and cold with the logic supply high (`--corner slow_cold --at vddd=1.32`, the same
  benches but power-up): S21 17.70 dB, phase spread 4.27 deg, NF 3.46 dB, iref headroom
  0.55 V, switch faults 0 at 5.6 uA;
- the passives against the transistors: every spiral's L and own C 10 % high, then 10 % low,
  in a scratch copy of spice/passives.spice, each at slow_hot and fast_cold (codes, noise,
  stability): L high gave S21 at least 13.84 dB, phase spread at most 6.53 deg (fast_cold),
  S11 -15.6 dB, NF 4.99 dB; L low gave S21 at least 12.09 dB, phase spread 2.66 deg, NF
  5.33 dB (slow_hot), the thinnest margin met; K at least 114 in both.

**The spirals' tolerance, as rows.** The spirals are lumped models outside the drawn core,
so their L and own C are a crossing of the passives with the transistors' corners.
spice/passives.spice scales every spiral's L and own C by one parameter, spiral_scale (the Q
resistors follow L, so Q stays 10 at 24 GHz); the spirals bench (benches/spirals.sp) runs the
codes bench's six codes at 0.9 and 1.1, the noise bench its NF at both too, and project rows hold S21, the steps, the range, the
phase spread and NF at each tolerance to the specification's limits at every corner
(s21_max_llo ... nf_lhi in signoff/bomvar.toml). From the last CI run, on the tree with the
drawn buffer (the core shielded, 20 um plates, the load at 129 pH, the output's step-up),
the worst corner of each:

| tolerance | S21 at code 0 | steps | range | phase spread | NF |
|---|---|---|---|---|---|
| as designed | 13.33 dB (slow_hot) | 2.825 to 3.133 dB | 14.85 to 15.02 dB | 2.75 deg (fast_cold) | 5.15 dB (slow_hot) |
| L and C 10 % low | 12.05 dB (fast_hot) | 2.863 to 3.151 dB | 14.89 to 15.07 dB | 2.96 deg (slow_cold) | 5.35 dB (slow_hot) |
| L and C 10 % high | 11.14 dB (slow_hot) | 2.814 to 3.117 dB | 14.64 to 14.96 dB | 2.43 deg (fast_cold) | 5.31 dB (slow_hot) |

The thinnest margins are NF at slow_hot with the spirals low (0.15 dB) and high (0.19 dB),
and S21 at slow_hot with them high (1.14 dB): the step-up's spirals and the longer plates
cost S21 and NF there (design failures, 52 and 54), while the shield took the phase spread
with the spirals high from 5.53 to 2.43 deg at fast_cold (the review of the documents, K2).

## 5. Layout

The drawn core is the input units, ballasts, cascode pairs, compensation, bypass MIMs and
dummies: common-centroid over the 28 columns of each side, the P and N rows mirrored, each
unit's signal and dump device side by side and wired alike, the collector line the same for
every segment. One KLayout script (layout/bomvar_core.py, `make layout`) places the kit's
PCells; extraction is capacitance only, and DRC, LVS and the extraction are signoff's
(signoff/core.toml); every bench of the macro simulates the extracted core.

As drawn: 30 columns a side (28 units and a dummy at each end) at an 11.6 um pitch, set by
two Nx=1 cascodes side by side with shared rings, so each line is about 340 um long, not the
140 um first assumed; the core is 396.4 x 91.5 um (36,271 um2, signoff/core.toml). Each line
sits over the pins it connects; cp and cn run on TopMetal1 over the compensation row, ep on
TopMetal1 over the input units, with a grounded TopMetal1 shield midway between each
collector line and its emitter line (3.3 um from each, joined to the gnd frame on Metal5 at
its ends), so that no extraction halo decides their coupling; 20 um neutralising plates at
the row ends cancel the unit nodes' leak into the collector lines and hold the phase spread
under 3 deg at every corner (design failures, 52).

**The wider halo.** The kit's Magic rules couple two wires only within an 8 um side halo.
Run once outside CI on this drawing (the 20 um plates, the drawn buffer): Magic's `extract
halo 16um` (the kit's .magicrc) on signoff's flattened GDS of the core
(build/signoff/core/cells/bomvar_core/flat.gds), once more at 8 um, the coupling changes
between named nets added to signoff's extracted netlist, and that netlist simulated through
`extracted =` in a scratch copy of signoff/bomvar.toml (`signoff sim COPY codes spirals noise
unit stability kick model -j 3`), beside the same benches on the signed-off extraction. cp
to ep: 0.11 fF at 16 um (6.05 fF on the unshielded drawing); the largest change of any named
pair is 4.3 fF, db[0] to gnd; cp loses about 2 fF of its own capacitance to gnd, 1 fF of
which reappears on the base nets. Of the 133 figures (the rows at five corners; p1db, the
unmet stretch row, aside), every one moved by less than a tenth of its margin but two, both
at slow_hot with every spiral 10 % high, both toward their limits' safe side: nf_lhi 5.310
to 5.282 dB (0.15 of its 0.19 dB margin) and s21_max_lhi 11.14 to 11.27 dB (0.12 of 1.14).
There the tank sits on its skirt at 24 GHz, where 1 fF of line moves S21 by about 0.1 dB,
and the step-up and the longer plates have thinned both margins: on the shielded drawing
before them (18 um plates, the schematic buffer) every figure was within a tenth (the
largest nf_lhi, 0.09), with the same moves (-0.027 dB and +0.135 dB). Listed (the pending
list, halo-margin). The phase spread at 8 um and 16 um: tt 2.12 and 2.19 deg, slow_cold 1.84
and 1.88, slow_hot 1.09 and 1.07, fast_cold 2.75 and 2.78, fast_hot 2.18 and 2.22 (the
unshielded drawing gave 4.18 and 5.67 at tt); with every spiral 10 % high 2.43 and 2.50 deg
at fast_cold (8.08 on the unshielded drawing's 16 um extraction), 10 % low 2.96 and 3.00 at
slow_cold. Not run on it: the steps bench (the mismatch sigma), and the power, power-up,
switch, loop, start-up, code-change and logic benches, whose rows are DC, transient or logic
figures.

Extraction gives no wire inductance or resistance, yet a line this long has about 240 pH end
to end, near the load's own reactance: the script that draws the lines also writes their
series R and L from drawn length and width (layout/bomvar_wiring.spice, generated), and every
row is run with them (the second review of the design, case 3). CI uses one R and L per port,
a twelfth of each line's own (each line fed at its middle), because the extraction is flat,
one net a line, and can't take a ladder; a per-column ladder is run outside CI against it.
A column's share of S21 depends on its place along the collector line (at slow_hot 1.105 of the
mean at the row ends, 0.849 at the centre), so the column order is chosen from a scan of those
shares: each code's gain goes as its count of units, and the ladder moves every step by
0.012 dB at most, the range by 0.017 dB and the phase spread by 0.12 deg against the lumped
form, within a tenth of each margin (design failures, 40). The passives stay lumped models
outside the drawn core.

**The drawn buffer.** One KLayout script (layout/bomvar_buffer.py, `make layout`) places the
kit's PCells with the P half above y = 0 and the N half its mirror image, so the two match by
construction: the sinks (Nx=8) nearest the axis with their bases on one vbuf line (Metal3)
between them, the followers (Nx=2) above them with each emitter straight over its sink's
collector (fp, one Metal3 strap), the base stoppers (rppd 7.5 x 0.5 um, the kit's least
length) at the followers' bases, fed from the input on TopMetal1 at the cell's left edge;
to the right, the DC blocks (cmim 26 um, the follower's emitter to the top plate on
TopMetal1, the bottom plate op or on, the cell's output, out to the step-up spiral's landing
pad on Metal5); a Metal5 gnd frame on substrate taps around it. 68.3 x 62.0 um (4,235 um2;
76.1 x 62.0 um with the step-up's shunt MIMs, which the fine stage's input capacitance
replaced, section 11). Its own configuration,
signoff/buffer.toml (tt, slow_hot, fast_cold): DRC, LVS, the extraction, the lines' R and L
(layout/bomvar_buffer_wiring.spice, generated, under a [[rebuilt]] entry), one row (the
gain into 100 ohm with the step-up's spirals, at least -7 dB; figures in the datasheet, section
5) and a planted drawing fault
(tests/faults/buffer_base_open.patch, the stopper's strap short of the follower's base,
which LVS catches). signoff/bomvar.toml simulates the buffer's extraction in every bench.

**The output's step-up.** The follower's differential output impedance after its DC blocks
is 52 to 104 ohm over the corners (S22 -9.7 dB at fast_cold). A series spiral a side (200 pH,
Q = 10, lumped in spice/passives.spice as bomvar_stepup, from the buffer's op, on) and a
shunt C a side take it up to 100 ohm: first a shunt MIM at the pins (6.4 um, about 65 fF; S22
at worst -14.2 dB at slow_hot and -14.9 dB at fast_cold on the tree with the drawn buffer),
now the fine stage's own input capacitance, with the output coil after the stage (section
11). The codes bench prints S22 at every
code (s22_db_c0 .. c5) and the project row s22 holds the largest at -10 dB or less (budget
-12) at every corner. The line from the core's collector-line ports to the buffer is not
drawn yet: spice/bomvar_output.spice holds 10 fF a side for it until the whole macro is
drawn.

**The drawn bias cell.** One KLayout script (layout/bomvar_bias.py, `make layout`) places the
kit's PCells in one row: QH, QREF and QVB (npn13G2 Nx=1, the input units' device in their
orientation, each with its emitter resistor beside it, QREF and QVB on rsil of one size so
that the reference and the rail follower sit at the units' current density), the resistors
RPD, RST, RX, ROFF and RBF, then the PMOS mirror MH1 | MH2 side by side in one n-well. Over
the row one Metal3 track a net (iref, vbias, hd, vb_off, vb_on, vbuf, vdd), each pin a
track's left end; gnd a Metal2 track under the row and a Metal5 frame on substrate taps.
Above the tracks the MIMs, each beside the tracks of the nets it holds: the reservoirs CON
(vb_on) and COFF (vb_off), each two 80 x 40 um MIMs in parallel (a MIM is at most 5625 um2,
the kit's MIM.g; the schematic's single 80 um square was not drawable, design failures, 68),
then CVB (vbias), CBF (vbuf) and CC (iref to vbias, bottom plate on vbias). RX is drawn at
1.1 x 0.5 um, the same squares as the schematic's 1 x 0.45 um at the kit's least length.
302.0 x 124.2 um (37,508 um2, signoff/bias.toml). Its configuration, signoff/bias.toml (tt,
slow_hot, fast_cold): DRC, LVS (25 devices, 11 nets) and one row on the extracted cell alone
(layout/bias_rails.sp, the pin fed from the kit mirror as on the chip, each rail loaded by
the bases it feeds): bias_off_step, vb_on less vb_off, at least 220 mV, which an off cascode
needs to carry under 1e-3 of an on one's current at 85 C. Every bench of signoff/bomvar.toml
simulates the cell's extraction (256 fF of wiring on its nets, most of it the MIMs' plates);
the rails' lines to the other cells are not drawn yet, and their estimates (20 fF on vbias,
vb_on and vb_off, 10 fF on vbuf) moved from the cell's schematic to the top level
(spice/bomvar.spice). The planted fault in the cell (CC 4 um for 40 um) is a patch to the
schematic and the drawing alike, so LVS matches and the loop bench's phase-margin row
catches it (-9.7 deg at fast_cold).

**The drawn switch cell.** One KLayout script (layout/bomvar_switch.py, `make layout`) draws
the five segments alike, one strip each, 44 um apart: a row of the segment's 24 HV MOS (the
ten NMOS, then the fourteen PMOS in one n-well with the four selectors at the right end),
each device's source, gate and drain strapped on Metal2 straight up to one Metal3 track a net
over the row, a track running only between the straps it joins. The shifters' outputs,
which rise through a pull-up of under 1 uA, are the exception: their devices sit at the
NMOS-PMOS boundary and their tracks run low, just over the small devices, for about 10 fF of
wiring each (the first drawing gave them about 20 fF, and the code change settled 47 ns later
at slow_hot; design failures, 71). The inputs sig_en[i] and
dump_en[i] are their tracks' left ends, the base nets sb[i] and db[i] their tracks' right
ends, which run only over the selectors, so the level shifters, in the middle of the row,
are away from them; vdd, vddd and gnd are Metal4 bars at the left, vb_on and vb_off at the
right. The NMOS sit over a gnd track on substrate taps; the n-well's taps are a row under the
PMOS every 8 um (no P+ active more than 20 um from one, the kit's LU.a). 134.1 x 215.7 um
(28,919 um2, signoff/switch.toml). Its configuration, signoff/switch.toml (tt, slow_hot,
fast_cold): DRC, LVS (120 devices, 25 ports) and one row on the extracted cell alone
(layout/switch_levels.sp: the rails from ideal sources, each enable through the sequencer's
driver, each base net loaded by 6 uA, the segments in the four states at once):
switch_levels, the largest distance of a base net from the rail its enables select, at most
10 mV (2.9 mV at slow_hot). The base nets' lines to their columns are not drawn yet: their
estimates (15 fF each) moved from the cell's schematic to the top level (spice/bomvar.spice).

**The drawn fine stage.** One KLayout script (layout/bomvar_fine.py, `make layout`) draws the P
half above the axis and the N half as its mirror image below. On the axis the six shunt
stacks, each one PCell of n fingers whose inner strips are left open, so that its fingers are
the schematic's n devices in series, each with its gate resistor beside it; the mp and mn bars
(Metal3 and Metal4) beside them, from the arms to the last stack. Outward: the arms RA and RB
(RB under the bridge's left end, RA left of it, so that the T's middle is short), the bp bar,
the bridge's six devices in one row of 70 fingers (sources down to bp, drains up over the gate
bar to ap), the ap bar, the gate resistors over their devices and the gate tracks. Both bars
are TopMetal1 alone, each strip's via stack landing on it by its own TopVia1; CB, right of
the bridge, has its top plate on bp's bar and its bottom plate out to the fp pin. The
inverters fine_en to fine_enb sit on the axis at the left, and a Metal5 bus of one bar a
control net joins them, both halves' gate tracks and the axis; a Metal2 gnd ring on substrate
taps surrounds it all (a tap in each gap of the bridge's row, for the kit's LU.b). Pins: ap
and an TopMetal1 at the upper and lower edges (a lead straight out from the bar's left end;
44 um of lead to the left edge cost about 2 fF), fp and fn TopMetal1 at the right edge,
fine_en[4:0] and vddd the bus bars' lower ends, gnd the ring. 136.5 x 76.0 um (10,374 um2).
Magic's extraction gives the drawing its capacitance only: the script writes the bridge's
series R and L into layout/bomvar_fine_wiring.spice (bomvar_fine_wired, under a [[rebuilt]]
entry), 0.87 ohm and 19.6 pH a side, lumped at the input: each bar a third of its end-to-end
R (the bridge's current spreads evenly along it), the L of the row's whole length, and the
strips' vias and diffusion contacts in parallel. The drawing puts about 15 fF from ap and 18
fF from bp to the substrate a side, most of it the edges of the straps and via stacks that
join 76 strips to the bars, and 20 fF from ap to bp. Its configuration, signoff/fine.toml
(tt, slow_hot, fast_cold): DRC, LVS (73 devices, 11 ports), the [[rebuilt]] entry and one row
on the extracted cell alone (layout/fine_span.sp, floating 100 ohm ports, no coil): fine_span,
|S21| at fine 0 over fine 5 at 24 GHz, 2.2 to 2.8 dB (2.21 at fast_cold, 2.25 at tt, 2.40 at
slow_hot; signoff run signoff/fine.toml). The macro's benches do not take the drawn stage yet:
with the schematic's output network it took 0.6 dB of S21 and left S22 at -9.2 dB at
slow_hot. A pi-section output coil (350 pH with an 8 um MIM from each pin to gnd), the
step-up at 230 pH and the shunt stacks S1 to S5 10 % wider met S22, the stage's match and its
steps at tt, slow_hot and fast_cold, but the sign-off run on them left S21 with every spiral
10 % high at 9.50 dB at slow_hot, the model's P1dB 1.0 dB from the transistors', the power
bench's operating point at tt unsolved and the model bench at tt over its time (design
failures, 74); they are not taken. The schematic's 5 fF estimates at the stage's four RF
ports stay in spice/bomvar_output.spice until then (the pending list, macro-drawn). The
planted fault fine_shunt_bit_low patches the schematic and the drawing alike, so LVS matches
and the fine bench's step row catches it.

## 6. Files, set-up and tests

The project's files, by kind:

| kind | where | form |
|---|---|---|
| leaf cells | xschem/ | xschem schematics, netlisted into build/netlist by make |
| levels above, passives, code table | spice/ | hand-written SPICE subcircuits; spice/codes.spice is generated by the RTL bench (make vectors) and says so |
| benches | benches/ | plain ngspice decks, run through signoff (signoff/bomvar.toml); each prints its figures as name = number |
| reductions | python/ | the bomvar_rf package and python/reduce.py, which turn the benches' wrdata files into figures |
| tests | tests/ | pytest; the inputs the project writes in tests/cases/, planted faults in tests/faults/ |
| logic | logic/ | synthesisable SystemVerilog, its Icarus bench, its d_cosim wrapper, and the stock OpenROAD flow's settings and script (logic/flow) |
| model | model/ | the Verilog-A model, compiled by OpenVAF into build/ by the model bench (benches/model) |
| layout | layout/ | the core's KLayout script, the core's own bench (core_gm.sp) and the generated wiring netlist |
| sign-off | signoff/ | the configuration, the copy of the locked limits, the pending list |
| documents | README.md, doc/ | the front page (README.md), the datasheet (doc/datasheet.md), this document, the design review table, the failure notes, the plots |

**Banner.** Every source file opens with one ruled banner of three lines: a ruled line of
dashes in the file's comment form, one line `bomvar: <what the file is>`, and a second ruled
line. In SPICE:

```
* ------------------------------------------------------------------------------
* bomvar: the macro's top level
* ------------------------------------------------------------------------------
```

and the same with `#` (Python, Makefile, shell, TOML, pytest.ini, requirements), `//`
(SystemVerilog) or, in an xschem schematic, as the first lines of its description text. A
file run as a program keeps its `#!` line above the banner; a bench deck's banner is its
title line. What follows the banner is the file's own matter: the reasons for its sizes, the
equations of a reduction, and in a bench only what each figure is and how it is taken; the RTL
carries no opening summary beyond the banner. xschem symbols (drawings of a cell's pins) and
the planted-fault patches (whose first lines say that they are deliberate test bugs) carry no
banner.

**Set-up.** `make codes` and `make test` from a fresh clone do all the set-up themselves:
before its first Python step make gives the project its own virtual environment, build/venv,
made from `$(PYTHON)` (python3 unless set) with the base interpreter's packages visible, and
installs the pinned packages of requirements.txt into it; the venv's bin comes first on PATH
for every step make and signoff run, so a bench's post step (`python3 python/reduce.py ...`)
and the model bench run the project's interpreter whatever python3 the shell has (the review
of the drawn buffer and the gain word, L6: with Debian's own python3 first, pip refused to
install into it). The xschem netlists are made into build/netlist. CORNER and SEED are
checked when make reads the Makefile, so a bad value stops make with one line and exit 2
before signoff empties a bench's folder or the layout is redrawn (L7; tests/test_make_args.py). CI (.ci/run)
installs the Debian packages it needs and runs `make test`, the front page's test command (README.md, 4).

**Tests.** Worst-of figures are tested with unequal values in more than one order, so that a
pick by position or a min taken for a max fails; each reduction has known answers and refuses
each garbled input with a message that names the file (the review of the first cut, F8). The
project judges nothing that signoff judges: the logic row judges the sequencer bench's
failures, and the rebuilt check the generated code table (F9).

## 7. Model

**What it is.** model/bomvar.va is the macro's behavioural model at 24 GHz in Verilog-A,
compiled by OpenVAF (into the model bench's run folder under build/, never committed) and run
in ngspice through its .osdi: rfin, 50 ohm single-ended; outp and outn, 100 ohm
differential; code and fine, voltages rounded to 0 to 5. For each code it gives the
transistors' S21 (gain and phase) at 24 GHz, for each fine setting the fine stage's gain and
phase against fine 0 (after the buffer's clip: the stage is passive), and one compression curve
for all settings. The fine stage's parameters, fine_db_j and fine_deg_j, come from block run 2
(the buffer with the step-up, the stage and the coil, as at the top level) at each fine
setting, cascaded with the front at code 0 and taken against fine 0; model_s21 is the worst of
the 36 settings, against the whole macro at each (`signoff sim signoff/bomvar.toml model
--corner slow_hot` on this tree: 0.009 dB and 0.16 deg at worst, the fine stage's phase
steps being the largest error). It holds only at 24 GHz
and into 100 ohm: its input is an exact 50 ohm (S11 = 0, where the macro's is -17 to -24 dB),
its phase is a plain and a ddt term fitted at 24 GHz (OpenVAF compiles continuous-time
Verilog-A only, so there is no delay), and it has no noise, common mode, mismatch or code
transient. Its equations, as in the file:

    vs   = 2 V(rfin)                                   rfin matched: I(rfin) = V(rfin) / 50
    u    = rapp3(r1 vs; vsat1, pw1, e1) / r1           the input pair, referred to the source
    c    = h_k (cos(phi_k) u + sin(phi_k) / w0 du/dt)  the buffer's input, h_k = |S21_k| / (sqrt(2) a2)
    vod  = a2 rapp3(c; vsat2, pw2, e2)                 the buffer's output into 100 ohm
    I(outp,outn) = (V(outp,outn) - 2 vod) / 100        a Thevenin source behind 100 ohm
    rapp3(x; v, p, e) = x (1 + e x^2) / (1 + (x / v)^(2 p))^(1 / (2 p))

At 24 GHz du/dt = j w0 u, so the small-signal S21 = sqrt(2) vod / vs = |S21_k| e^(j phi_k).

**Where each parameter comes from.** The model bench (signoff/bomvar.toml, bench model:
benches/model/model.py and its decks in benches/model/) simulates the blocks at the corner
signoff gives it, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the core extracted, with its
lines' R and L; the switch, bias and buffer cells as signoff supplies them), and fits
(python/bomvar_rf/model_fit.py):

| parameter | block run | fit |
|---|---|---|
| s21_db_k, phase_deg_k | block run 1, the front per code (front.sp: the top level's balun, Le, load, wired core, switch and bias, driven by 1 V behind 50 ohm, loaded at cp, cn by the buffer's input admittance from block run 2 and at vbuf by its DC draw); block run 2, the buffer (buffer.sp: driven at cp alone, then cn alone, into 100 ohm) | S21_k = sqrt(2) (a_p v(cp)_k + a_n v(cn)_k) |
| r1 | block run 1 at code 0 | \|v(inp,inn) - v(ep,en)\| per source volt |
| vsat1, pw1, e1 | the input stage's DC sweep at code 0 (stage.sp: i(cp) - i(cn) against v(inp,inn) - v(ep,en), the inputs at their DC level in the front +- vd / 2) | rapp3 fitted to the sweep about its slope at 0 |
| a2 | block run 2 | \|a_p - a_n\| / 2 |
| vsat2, pw2, e2 | the buffer's DC sweep (bufdc.sp: the cell with its two output MIM DC blocks shorted, Re(Z_L) between the outputs, Z_L the load the cell's outputs see at 24 GHz from block run 2: 82.6 ohm at tt) | rapp3 fitted as above; the clip is an output current limit (a sink's whole current in the load), so vsat2 = (g0 vsat / Re(Z_L)) / \|y_t\|, y_t the current into Z_L per volt of v(cp,cn) at 24 GHz; the fine stage's loss follows (the review of the drawn buffer and the gain word, L1) |

The cut: the front sees the buffer only as its input admittance at 24 GHz (per side to
ground and from cp to cn, stamped as a conductance and a capacitance, either of which may be
negative: the follower's input resistance is) and its DC draw on vbuf; the buffer sees the
front only as its DC levels. Block run 2 runs twice: first with its inputs at vdd and no input
pair on vbias (its admittance, for the front), then biased at the front's operating point at
code 0 (the collectors' and inputs' DC levels and the input pair's draw on vbias), which also
biases both DC sweeps (design failures, 42). The bench then runs the compiled model's S21 per
code (model_sp.sp) and 24 GHz tones at code 0 from -40 to +5 dBm (model_tone.sp), and the
whole macro's S21 per code as the codes bench simulates it (macro.sp, through
benches/macro.inc). It prints s21_err_db, the worst code's |S21 model - S21 transistors| in dB
(the row model_s21), phase_err_deg, p1db_in_dbm (input P1dB at code 0 from the model's tones:
the available input power at which the fundamental's gain is 1 dB below its value at -40
dBm; the stretch row p1db), each code's S21 and phase of both, and the fitted parameters; it
exits 1, printing no figure, when OpenVAF, any ngspice run or the fit fails. `make model`
(CORNER as for make sim) runs it and prints its table per code.

**Figures** (commit 182b631's bench and fit; `signoff sim signoff/bomvar.toml model --corner
slow_hot,fast_cold -j 2`, `... --corner slow_cold,fast_hot -j 2`, and `make model CORNER=tt
JOBS=2`, 2026-12-22):

| corner | S21 code 0 | s21_err_db | phase_err_deg | p1db_in_dbm |
|---|---|---|---|---|
| tt | 17.29 dB | 0.00036 | 0.0003 | -25.90 |
| slow_cold | 17.90 dB | 0.00024 | 0.0003 | -26.44 |
| slow_hot | 15.30 dB | 0.00074 | 0.016 | -24.56 |
| fast_cold | 16.84 dB | 0.00067 | 0.0006 | -25.20 |
| fast_hot | 15.17 dB | 0.00042 | 0.0001 | -23.92 |

One corner takes 30 to 40 s of one core (ngspice single-threaded; tt: 33 s user for `make
model CORNER=tt`, of which the whole macro's six codes about 17 s and the front's about 10 s).
The fitted input stage is linear within 0.3 % at the drive at P1dB (about 14 mV across the
pair at tt): the buffer sets the compression. The input stage's fit is coarse (rms 12 mV of
drive over +-0.48 V, its knee at the grid's sharpest, pw1 = 8), the buffer's close (rms
1.4 mV).

**P1dB, against the transistors.** The stretch row (at least -20 dBm) is not met at any
corner, as the design review, R9, expected with the specification's 1.5 mA buffer: the
follower clips near 150 mV into 100 ohm, and with 17.3 dB of S21 at tt (not the 13 dB R9
assumed, for which it gave about -22.5 dBm) the input P1dB is about -25.9 dBm. The buffer's
current stays; the row stays printed and unmet. Cross-check, run once outside CI on the tt
run folder of `make model CORNER=tt JOBS=2`: `python3 benches/model/crosscheck.py
build/signoff/bomvar.sim.model/spec/model/tt` (with SPICE_USERINIT_DIR at signoff's start-up
file, build/signoff/bomvar.sim.model/spice) runs the whole macro at code 0 (macro_tone.sp: 2 ns
transient from the operating point, the fundamental over the last 8 periods, settled within
0.011 dB) at -40 and -32 to -20 dBm in 2 dB steps:

| input dBm | -32 | -30 | -28 | -26 | -24 | -22 | -20 |
|---|---|---|---|---|---|---|---|
| transistors, gain less that at -40 dBm | -0.16 | -0.29 | -0.53 | -0.97 | -1.74 | -2.78 | -3.96 |
| model | -0.05 | -0.13 | -0.38 | -0.95 | -1.99 | -3.43 | -5.16 |

P1dB: transistors -25.93 dBm, model -25.91 dBm on these points (the bench's 1 dB grid gives
-25.90). The same at fast_hot, where the input P1dB is highest (`signoff sim
signoff/bomvar.toml model --corner fast_hot -j 2`, then crosscheck.py on its run folder):
transistors -23.95 dBm, model -23.93 (bench -23.92); at -20 dBm the transistors' gain is
2.71 dB down, the model's 3.32. The model compresses more sharply past P1dB (1.2 dB more at -20 dBm) and less before
it: its curve is a static one, fitted at DC.

**P1dB since the clip's load was corrected (L1).** The figures above and the cross-check
were made with 100 ohm across the buffer's outputs and the clip referred through a2; the model
was then 1.6 to 1.8 dB optimistic against the transistors once the fine stage and the step-up
were added. The p1db bench (model.py --p1db) now runs the whole macro's transistors at code 0 in
a 24 GHz transient (macro_tone.sp) at -40, -28, -26 and -24 dBm and takes both sides' P1dB from
those powers: tt -27.09 (model) against -26.66 dBm (transistors), row p1db_model (at most
0.5 dB, tt); fast_cold -26.98 against -26.33, run once outside CI (design failures, 64). Until
design failures, 66 the model bench ran every corner at the feed's typical supplies; its
figures at the other corners above are of that bench.

**The planted fault.** tests/faults/buffer_sink_doubled.patch draws the buffer's sinks at
Nx=16 in place of 8 (about 3 mA a side), in the schematic and the drawing alike, so LVS
matches: the power row catches it (23.67 mW at tt on the drawn buffer, `signoff sim
signoff/bomvar.toml power --corner tt -j 1` with the patch applied; the figures that follow
are from the schematic buffer before it was drawn) (23.67 mW at tt against
19.50 clean, `signoff sim signoff/bomvar.toml power model --corner tt -j 2` in a patched copy
under build/ and `signoff sim signoff/bomvar.toml power --corner tt -j 2` in the clean tree),
and the model shows it: p1db_in_dbm -20.78 dBm in place of -25.90, S21 at code 0 18.28 dB in
place of 17.29. A fault reruns binding rows only (signoff's spec check leaves stretch rows
out), so the stretch row p1db can't be its target; the fault shows what R9 forbids, the
stretch row bought with another row's margin.

## 8. Sequencer and its flow

logic/bomvar_seq.sv takes a gain code on a strobe and moves the enables to it make-before-break,
one segment a slot (the specification; the design review, R7). Ports as in section 2; one
parameter, OVERLAP, 3 by default.

**A change, edge by edge.** The code and strobe are sampled on each rising edge of the 100 MHz
clock. On the edge that takes a strobe of code b while the enables hold code a (a != b), the
first slot begins: the changing segment's new enable rises, so that the enables are the union
of the tables of a and of the next code n = a +- 1, and busy rises with it. OVERLAP edges later
the segment's old enable falls: the enables are n's table (section 3). One edge after that the
next slot begins with the next segment's make, and so on until the enables hold b's table; busy
falls on that last break. A slot is OVERLAP + 1 cycles, no edge moves more than one enable, at
most one segment has both enables high, and |a - b| slots take |a - b| (OVERLAP + 1) - 1 cycles
of busy after the strobe's edge: code 0 to 5 (or 5 to 0) is 19 cycles, 190 ns at OVERLAP = 3.

**Order of segments.** The gain walks through every code between a and b, 3 dB a slot: towards a
higher code the segments go to the dump path from bit 0 (8 units) upwards, towards a lower code
they come back from the highest dumped bit downwards. Each settled state between slots is a
code's own table.

**OVERLAP.** 3 cycles, 30 ns, the time from a make to its break: the make must be complete
first. A transient of the switch cell in its place in the macro (the switch bench's deck, its
enables stepped as two slots of code 0 to 2 and back, schematic cells, `signoff sim ... --schematic`
at each corner, run outside CI) gave:

| corner | make done (ns) | break leaves vb_on (ns) | break at vb_off (ns) | vb_on dip (mV) | vb_off lift (mV) |
|---|---|---|---|---|---|
| tt | 11.2 | 27.8 | 35.4 | 6.4 | 10.6 |
| slow_cold | 14.1 | 31.4 | 42.1 | 7.3 | 11.8 |
| slow_hot | 17.3 | 32.2 | 50.9 | 5.8 | 9.4 |
| fast_cold | 7.3 | 20.5 | 24.5 | 6.5 | 11.5 |
| fast_hot | 9.0 | 25.9 | 32.1 | 5.2 | 10.0 |

The make is the new base net within 10 mV of vb_on, counted from its enable's edge (the cell's
selector turns on through a weak pull-down, so that one base net leaves a rail before it meets
the other); the break is counted from its own edge, which reaches the cell through the level
shifter's weak pull-up. The worst make, 17.3 ns, is inside the 30 ns overlap without counting
on the break's own lag. vb_on is back within 0.2 mV 39 ns after a make, before the next one; the
breaks, one a slot, are 40 ns apart (the design review, R7). A longer OVERLAP would cost the
settling budget (section 1, code changes: gain within 0.1 dB 300 ns after the strobe): code 0
to 5 is five slots, its last break edge 190 ns after the strobe's, and that base net is at vb_off
by 241 ns at slow_hot. The transient of the whole macro through the sequencer (settle_ns,
vce_min_v, rail_dip_mv) is the code-change bench's (section 9).

**Strobes during a change.** A strobe during a change is taken after it: the last valid code
strobed while busy is high (the edge of the final break included) is kept, and if it differs
from the code the change ends on, the next change starts one edge after that break, with busy
held high between them. Earlier strobes in the same change are dropped (the last wins).

**The gain word.** The strobe takes the whole word, code and fine (0 to 5 each). fine_en holds
the fine setting's thermometer (section 3) and moves once a change: on the edge of the
change's first make when the code changes (together with that make), on the strobe's own edge
when only fine changes (no busy cycle: the fine stage has no make-before-break to keep, its
settings being matched each), and, when the word left pending at a change's last break
differs from the one reached in fine alone, on the edge after that break, with busy held high
until it (the review of the later work, H3: a strobe of code 5, fine 3 during a walk to code
5, fine 0 is taken, not dropped). A pending word whose code differs starts the next change as
before, and its fine setting moves on that change's first make.

**Refused codes.** A strobe of code or fine 6 or 7 changes no enable and no pending word; it raises
code_err on its edge, whether busy or not. code_err stays high until the next valid strobe,
which clears it on its own edge, even one of the code already held (no change then).

**Reset.** rst_n asserts asynchronously: the enables go to code 5 (every segment on the dump
path), busy and code_err low, any pending code dropped, before any clock edge, whatever the
phase of a change (a segment in overlap keeps its dump enable and loses its signal enable).
The release passes a two-flop synchroniser: the first strobe taken is the one on the third
rising edge after rst_n rises. From code 5 the sequencer leaves reset by normal changes.

**Bench.** logic/tb_bomvar_seq.sv holds a reference model written from this section, with its
own code tables (section 3), and compares every output on every cycle; apart from the model,
monitors check every cycle the invariant, unknown outputs once reset has been asserted, at most
one enable moved an edge, no segment's old enable dropped on the edge its new one rises, an
overlap of exactly OVERLAP cycles before each break, at most one segment in overlap, busy high
during it, and a code's table whenever busy is low. Directed tests: every code to every code
(with the length of busy), a strobe on each edge of the changes 0 to 5 and 5 to 0 and one past
their end (valid and refused codes), two strobes in one change (the last wins), a refused code
after a valid one, refused codes from every code, strobe low, reset asserted after each edge of
the changes 0 to 5, 5 to 0 and 2 to 3 with a pending code and code_err set, reset asserted
again one or two edges into a release, and power-up reset with no clock edge; then 30,000
cycles of seeded random strobes, codes and resets. The word: the model holds the whole word
(fine_en compared on every cycle like the enables); every word to every word (36 x 36, with
the length of busy and the fine setting reached), a strobe on each edge of the walk 0 to 5 and
one past its end of code 5 with fine 1 to 5 (fine alone pending) or of another code with a
fine setting, fine 6 and 7 refused from every code, and random fine values in the soak. It
writes the final enables of each code and the fine_en of each fine setting into the code
table (make vectors, spice/codes.spice) and prints failures = N last (row logic_failures).

**Flow.** logic/flow: the stock ORFS flow ($FLOW_HOME, platform ihp-sg13g2, Yosys through
read_slang) into the bench's run folder ($SIGNOFF_DIR/flow; build/logic/flow when run from
make alone), by logic/flow/run.sh (make logic-flow; bench flow):

| setting | value | why |
|---|---|---|
| clock | 10 ns, uncertainty 0.2 ns setup, 0.05 ns hold | 100 MHz |
| derate | 0.95 early, 1.05 late, cells and nets | the specification's 5 % |
| ports | strobe, code and fine 0 to 2 ns, outputs 2 ns budget, from the registers' mean clock arrival; inputs from a buf_4, 10 fF on each output | the chip's logic on the same clock; the switch cell's shifter inputs and the fine stage's inverters |
| rst_n | asynchronous: 5 ns bound to the synchroniser, no hold check | the synchroniser takes its release |
| die, core | 130 um square, 95 um core | about 5,600 um2 of cells with the gain word's registers, room for a TopMetal1 stripe |
| corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both repaired after the tree, 0.1 ns margins | the logic supply's extremes |
| tree | clusters of 8, buffers 100 um apart | Liberty's fanout limit of 8 |
| routing | Metal2 to Metal5, tracks on the cells' 0.48 / 0.42 um grid, adjustment 0.3 | |

The routed block is then timed at each corner alone (one Liberty of the kit loaded a run) with
its parasitics extracted by OpenRCX on the flow's rules, scaled 1.11 at the slow corner and 0.89
at the fast one, and the routed netlist, with the kit's cell models and no delays, runs the
logic bench (gate_failures, a figure that no row judges yet). route_violations adds detailed
routing's count at its last iteration, the antenna check and the flow's KLayout DRC of the final
GDS (the platform's minimal deck); that DRC's global and 800 um window density rules (15 items on
this 130 um block: Activ, GatPoly, Metal1 to 5, TopMetal1 and 2) are left out, since only the
chip's top level with its fill can meet them.

Results (`signoff sim signoff/bomvar.toml flow -j 1`, the same as `make logic-flow`, on the
sequencer with the gain word): 408 cells (fillers aside), 5,623 um2; setup slack 4.23 ns slow
and 4.85 ns fast; hold slack 0.29 ns slow and 0.089 ns fast; no routing, antenna, DRC, slew,
capacitance or fanout violation; no failure of the routed netlist in the logic bench. (The
sequencer of the code alone: 265 cells, 3,732 um2, setup 4.62 and 4.85 ns, hold 0.32 and
0.094 ns.)

## 9. Code-change transient

The code-change bench (benches/switch_tran.sp, bench codechange) runs the sequencer's RTL inside
the transient of the whole macro, so that the design review's R7 (charge sharing on vb_on and
vb_off at a code change) is judged on the circuit as the chip has it: the enables come from
logic/bomvar_seq.sv itself, and vb_on and vb_off from the bias cell.

**The bench.** ngspice's d_cosim runs Icarus (simulation "ivlng") on logic/bomvar_seq.sv through
logic/bomvar_seq_cosim.sv, a wrapper with one input vector (clk, rst_n, strobe, code[2:0]) and
one output vector (sig_en[4:0], dump_en[4:0], busy, code_err), since d_cosim maps its node lists
onto the ports in order, a vector's most significant bit first. The deck compiles the two files
into its run folder before the transient, so the bench always runs the RTL of the tree (a failed
compile stops ngspice, and the run fails). The clock (100 MHz), reset, strobe and code are 0/1 V
stimuli into adc_bridges, the enables leave through dac_bridges at vddd (100 ps edges; both with
1 ps delays in place of XSPICE's 1 ns) and reach the macro's pins through drivers of the kit's
sg13g2_buf_2 transistor sizes at vddd. The macro is spice/bomvar.spice whole: the switch cell,
the extracted core with its lines' R and L, the bias cell with its reservoirs, the buffer and
the passives, fed by benches/feed.inc (supplies, and iref from the kit PMOS mirror; its static
enables drive nothing here). Reset gives code 5, which the operating point holds; then strobes
of code 0, 1, 0 and 5, 45, 445, 645 and 845 ns into the run, give the changes 5 to 0 and 0 to 5
(every segment, five slots each) and 0 to 1 and 1 to 0 (the largest segment, 8 units, whose base
net is the largest). One transient of 1.25 us, 1 ns steps at most (about 6,200 time points at
tt), six nodes and four branch currents saved.

**How the gain is read.** A 24 GHz tone through a transient of 1.25 us would take some 600,000
steps of 2 ps; the bench reads a DC proxy instead: the share of the input devices' current that
reaches the signal cascodes, the collector lines' current (the inductors lcp, lcn of the wired
core) over the emitter lines' (lep, len), in dB. At each unit node the signal and dump cascodes
share one emitter node, so the signal current divides between them in the ratio of their gm,
which for bipolar devices is the ratio of their DC currents (gm = Ic / V_T); summed over the
units, the share is the fraction of the input stage's small-signal current that reaches the
load, and the gain at constant input gm is proportional to it. The input devices do not switch:
at tt their current (the emitter lines') is the same at every settled code to within 2 parts per
million, and moves by at most 0.6 % peak to peak, for nanoseconds, at the enables' edges (the
bench's codechange.txt), so the input gm is constant to that order. The proxy reads -0.022 dB at
code 0, -2.931 dB at code 1 and -14.936 dB at code 5 at tt, against 20 log10 of 28/28, 20/28 and
5/28 units (0, -2.92 and -14.96 dB). It leaves out what moves at 24 GHz only (the collector
line's capacitance, which the phase row judges) and the tank's own settling, tens of ps at Q
about 5.

**Figures and their limits.** At every corner (project rows in signoff/bomvar.toml):

| figure | limit | reason |
|---|---|---|
| settle_ns: from the clock edge that takes the strobe until the share stays within 0.1 dB of its final value (the mean of the window's last 20 ns), worst of the four changes | <= 300 ns | the chirp-boundary budget of section 1 (code changes: gain within 0.1 dB 300 ns after the strobe); the sequencer's five slots take 190 ns of it (section 8) |
| rail_dip_mv: the worst excursion of vb_on or vb_off from its value at the strobe, during a change | <= 30 mV | an off cascode stays off: it carries 3.5e-4 of an on one's current at 85 C when static, and a lift of vb_off by V_T ln(1e-3 / 3.5e-4), 32 mV at 85 C, brings it to the 1e-3 that the complementary drive is sized for (section 1); an on one stays in its range: at slow_cold the on cascode's Vcb was 0.03 V in the review of the first cut, so vb_on 30 mV up puts it at the edge of saturation, and 30 mV down takes that much from the input devices' Vce margin |
| vce_min_v: the input devices' least Vce (shared node less the emitter line) from the first strobe to the end | >= 0.4 V | the model's range, as the power-up row (section 1, headroom) |

**Results** of `signoff sim signoff/bomvar.toml codechange --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2` on the commit that brought these rows (the
sequencer with OVERLAP = 3; switch, bias and buffer cells from their schematics, the core
extracted):

| corner | settle_ns | rail_dip_mv | vce_min_v |
|---|---|---|---|
| tt | 222.4 | 12.5 | 0.620 |
| slow_cold | 227.6 | 13.7 | 0.493 |
| slow_hot | 236.2 | 12.5 | 0.591 |
| fast_cold | 212.8 | 13.4 | 0.663 |
| fast_hot | 220.0 | 11.5 | 0.764 |

At slow_cold and fast_hot, whose run logs list each change, the worst excursion is vb_off's lift
at a break, 10 to 14 mV, one segment at a time, and vb_on moves by at most 8 mV; the share
settles 23 to 46 ns after the last break (at 190 ns for five slots, 30 ns for one), and 0 to 1
and 1 to 0 settle in 60 ns at fast_hot and 67 ns at slow_cold. One corner takes about 1 minute
of one CPU core (fast_hot: 62 s of CPU for `signoff sim signoff/bomvar.toml codechange --corner
fast_hot -j 1`, extraction included). With the earlier RTL, which swapped every changing segment
on one edge, the same bench gave 52.7 mV and 0.473 V at slow_cold (design failures, 47).

**The fine setting in the same run.** The strobes carry the whole word: fine 0, then fine 3
with code 1 (code and fine together), fine 3 with codes 0 and 5, and a strobe of code 5 with
fine 1 60 ns into the walk 0 to 5 (fine alone, left pending: the review of the later work,
H3). The fine stage's enables leave the sequencer through the same drivers; the bench prints
them as numbers at the third strobe (fine_mask_e3, fine 3's 7) and at the end (fine_mask_end,
fine 1's 1), the rows codechange_fine_together and codechange_fine_alone. At slow_hot (`signoff
sim signoff/bomvar.toml codechange --corner slow_hot` on this tree): 7 and 1, settle_ns 236.2,
rail_dip_mv 12.5, vce_min_v 0.591.

## 10. Bias loop and start-up

bomvar_bias holds the pin at one Vbe with a helper loop: QH senses the pin, the PMOS mirror
MH1/MH2 drives vbias, and QREF, whose base is vbias, sinks the reference current from the pin;
CC (2.4 pF, across QREF) is its compensation, and RST (about 23 kohm, pin to vbias) its start
element. The design review of the signed-off macro (G2) asked for the loop's stability and the
cell's start-up to be shown, each at every corner.

**Loop gain** (benches/loop.py with benches/loop.sp, bench loop, a command bench). The loop has
no port at which it opens, so the bench copies the cells as signoff supplies them into its run
folder and puts Tian's probe at QH's base: a 0 V source from the pin to the base (no DC path is
broken) and a 0 A source into the base, each with an AC magnitude of its own. QH is found by its
connection (the npn13G2 whose base is the pin), not its name. The macro around it is the codes
bench's (benches/macro.inc at code 0, the extracted core with its lines, the chip's PMOS mirror
on the pin, 50 ohm at rfin, 100 ohm across the outputs), so the loop is loaded as in the chip:
the 57 input bases on vbias through the balun's centre tap, the rails' sink and reservoirs, the
buffer's bias. Two AC runs from 1 kHz to 10 GHz, 20 points a decade (voltage, then current
injection); python/bomvar_rf/loopgain.py gives T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's
double injection, exact for any loading at the break) and its margins. Its test
(tests/test_loopgain.py) runs a two-pole loop loaded at its break (tests/cases/loop_known.cir),
whose T is known in closed form, through the same probe: T agrees to 1e-6 at every point, while
the voltage injection alone reads 1.25 times too high at DC (100.25 against 80).

Results of `signoff sim signoff/bomvar.toml loop -j 5` (switch, bias and buffer from their
schematics, the core extracted), and of the start-up bench below:

| corner | loop gain at 1 kHz | crossover | phase margin | gain margin | start-up error |
|---|---|---|---|---|---|
| tt | 21.5 dB | 35.5 MHz | 67.7 deg | 14.3 dB | 0.10 uV |
| slow_cold | 23.3 dB | 31.0 MHz | 70.3 deg | 15.7 dB | 0.09 uV |
| slow_hot | 18.9 dB | 27.0 MHz | 72.6 deg | 15.2 dB | 0.08 uV |
| fast_cold | 22.2 dB | 47.2 MHz | 64.8 deg | 13.6 dB | 0.11 uV |
| fast_hot | 18.9 dB | 41.4 MHz | 64.4 deg | 12.7 dB | 0.09 uV |

The project row loop_pm holds the phase margin at 45 deg or more at every corner. T's phase
falls through -180 deg between 100 and 300 MHz (at tt: -159 deg at 100 MHz, -244 deg at
316 MHz), past the second pole that the cell's note places at vbias. With CC drawn 4 um square in place of 40 um (the planted fault
bias_cc_small) the loop crosses at 257 to 435 MHz and its margin is 9.5 deg at tt, 27.4 deg at
slow_hot and -1.0 deg at fast_cold, where the loop oscillates.

**Start-up** (benches/biasstart.sp, bench biasstart). bomvar_bias alone, its pin fed from the
chip's PMOS mirror at vdd (1:1 sg13_hv_pmos from the bench's ideal 180 uA), its outputs open:
vdd rises from 0 in 1 ms and holds. The bench first takes the cell's DC operating point at the
full supply, then the transient from 0 V; startup_err_mv is the worst distance, 0.2 ms after the
ramp, of the pin, vbias, vb_on and vb_off from that operating point. A cell stuck off would miss
by hundreds of millivolts (the pin near vdd, vbias near 0). The row bias_startup holds it at
5 mV at every corner; it is 0.1 uV or less (table above). In the tt run vbias passes 0.4 V when
vdd reaches 0.75 V and 0.8 V at 0.77 ms. Outside CI, with RST made 1000 times longer (about
23 Mohm), the ramp still started the cell at four corners, since the mirror pulls the pin up
until QH conducts, and at slow_cold the transient stopped with a time step too small in QREF
at 0.75 ms: RST stays, as the DC path that leaves the loop no all-off state.

## 11. Fine gain stage

The later work's second stage: a finer gain word, g = 6 code + fine (0 to 35), each fine step
0.5 dB within a code's 3 dB, for an array that tapers or calibrates its channels. The stage is
passive, since 2.5 mW is left of the 22 mW at tt: a switched attenuator between the buffer's
step-up and the pins, matched to 100 ohm differential in every setting.

**Why one bridged-T and not three bits.** The stage was first laid out as three bits of 0.5, 1
and 2 dB in cascade, each a bridged-T with a series switch (the review of the later work
assumed that form). An sg13_lv_nmos at the least length has about
640 ohm um of channel resistance at tt and about 0.5 fF/um at its drain and source (a 20 um
device: 35 ohm and 10.5 fF at tt, 53 ohm at slow_hot): Ron x C is about 0.3 ps. At 24 GHz
every series switch therefore costs loss and capacitance together: three in cascade, each
of a few ohm, are several hundred um of device and over 1.5 dB at slow_hot, while the spirals'
crossing leaves S21 at slow_hot (every spiral 10 % high) only about 1.1 dB above its 10 dB.
bomvar_fine (xschem/bomvar_fine.sch) has one series bridge a side whose resistance the
setting chooses:

- arms RA, RB of 50 ohm (rppd 4 um x 0.5 um) from a to m and m to b; the bridge from a to b is
  six sg13_lv_nmos in parallel, BB always on and B4 .. B0 on for fine <= k; the shunt from mp
  to mn is six stacks, S0 always on and S1 .. S5 on for fine >= k. Each setting is a matched
  bridged-T (bridge R x shunt R a side = 50^2): the bridge goes from 4.5 ohm (fine 0, 0.75 dB)
  to 21.8 ohm (fine 5), the shunt a side from 556 to 115 ohm, in steps sized for 0.479 dB
  each (the macro around the stage adds about 0.02 dB to each).
- Both the bridge and the shunt are wholly channel resistance. Ron moves by -17 % (fast_cold)
  to +39 % (slow_hot) over the corners, but a matched bridged-T's loss is set by the ratio of
  its bridge to its arms and of its arms to its shunt: with bridge and shunt moving together,
  the loss of every setting moves only to second order. This holds only where the two move
  alike, which a device's finger shape decides: against a wide device of 4 um fingers, a 0.5 um
  single finger's Ron moves 9 % more at slow_cold and 5 % less at fast_cold, a 0.52 um long
  one 19 % less at slow_cold and 10 % more at slow_hot, while a 2 um finger stays within 2 %. So every finger is 2 um wide at
  0.13 um: the bridge as multi-finger devices, the shunt as stacks of 3 to 5 single 2 um
  fingers in series (the stacks' Ron ratio to the bridge's moves by 3 % over the corners).
  With 0.5 um shunt fingers the fine total F5 spread 0.19 dB over the corners; with the
  stacks it spreads 0.05 dB (design failures, 60).
- The arms set the match. rsil moves by +-11.5 % over the corners, rppd by +-6.5 % (as drawn
  here, heads included); with rsil arms the settings' input reflection moved by 0.058 from
  fine 0 at fast_cold, with rppd by 0.050, and by 0.052 with the top level's line estimates
  at the stage's input and output: over the 0.05 asked at fast_cold, listed (design failures,
  61).
- Gates through rhigh (about 23 kohm): each gate follows its channel at 24 GHz, so the gate
  capacitance does not load the line. Each side has its own gate resistors: a gate net
  shared by a P and an N finger is a virtual ground for the differential signal and loads
  each side with the whole gate capacitance (design failures, 59).
- Every channel is held at gnd DC through the arms and RM (rhigh to gnd at m); MIM DC blocks
  CB (26 um, about 1 pF) at the outputs keep a DC-coupled load off the channels (the review
  of the later work, H5). The five inverters (the least sizes, at vddd) give the bridge's
  gates the complements of fine_en.

Its enables are therefore five thermometer bits, fine_en[4:0], one a step, not three binary
ones: each step is its own finger pair, monotonic by construction, and the
sequencer does the decoding (section 8), as it does for the code.

**Its capacitance, absorbed.** The bridge fingers put about 70 fF a side at each of a and b.
At a it takes the place of the buffer's step-up shunt MIMs (6.4 um, about 65 fF; they are gone
from the drawn buffer, design failures, 58); at b a series spiral a side to the pin, the
output coil (bomvar_outcoil, 150 pH, Q = 10, lumped like the others), makes a half-section to
50 ohm. Without the coil S22 was -6.9 dB at slow_hot, and S21 1.0 dB lower. Drawn, the stage
adds about 30 fF a side of its lines to a and b (section 5), which this half-section does not
absorb; the macro's benches still simulate the stage's schematic with its 5 fF estimates
(design failures, 74).

**The load retuned.** The stage costs about 1.1 dB at fine 0 in the macro (the bridged-T's
0.75 dB, the coil's 0.25 dB): S21 at code 0 went from 17.31 to 16.05 dB at tt and from 13.33 to
12.25 dB at slow_hot (the CI runs before and with the stage, the load's retune included). With
the load at 129 pH, S21 with every spiral 10 % high at slow_hot came to 10.02 dB; at 128 pH it
is 10.16 dB in the CI run, with NF with them 10 % low at slow_hot 5.41 dB (design failures,
58).

**Benches and rows.** The model bench's whole-macro run (benches/model/macro.sp) takes the
macro through each of the 36 settings at 23, 24 and 25 GHz, ports as in the codes bench, the
settings set by alter on the enables' sources; `python/reduce.py word` on its files gives the
fine steps within each code, the fine total F5 of each code, every step g to g+1 (the joins
between codes included), the phase spread over the 36 and S11 and S22 over them, each a
project row at every corner (signoff/bomvar.toml): fine steps 0.5 +- 0.2 dB, F5 2.55 +- 0.1 dB
(H1), every word step 0.2 to 0.8 dB (so monotonic), phase spread at most 8 deg, S11 at most
-7 dB, S22 at most -10 dB. The same run gives the model's comparison at each setting (section
7): one run of the 36 settings a corner serves both (the review of the drawn buffer and the
gain word, L4; until then the word bench ran them again). The locked rows stay on the six
codes at fine 0 (the codes bench). The fine bench (benches/fine.sp) drives the stage, its line
estimates and the coil (the top level's bomvar_output_fine) alone between 100 ohm ports:
fine_match, the largest change of its input reflection from fine 0 over the settings and 23 to
25 GHz (H2, at most 0.05), its loss at fine 0, and its own fine steps in |S21| at 24 GHz
(stage_step_min_db, stage_step_max_db; rows fine_stage_step_min and fine_stage_step_max,
0.5 +- 0.2 dB). `make word CORNER=...` prints the 36 settings' table at each corner. The word
is judged from whole-macro runs, not from a cascade of the codes with the stage's states (H4):
36 operating points a corner.

**F5 centred on the joins.** A join (g = 6k+5 to 6k+6) is the coarse step less F5. With the
coarse steps of 2.827 (slow_hot) to 3.134 dB (tt) and F5 at 2.528 dB, the smallest join was
0.298 dB, about two of the steps bench's coarse-step sigmas from the 0.2 dB row (the review of
the drawn buffer and the gain word, L2). The stage's steps were sized for 0.479 dB each; they
are now sized for 0.474 dB (bridge R_j = 50 (10^((0.748 + 0.474 j) / 20) - 1) ohm a side, shunt
50^2 / R_j, fine 0 unchanged, so every figure at fine 0 stays): the bridge's always-on fingers
BB from 29.4 to 29.69 um, B0 from 57.9 to 57.52 um, the others within 0.6 %, and the shunt
stacks S1 to S5 1.1 to 1.3 % narrower. F5 and the joins at every corner are in the datasheet's
results; the joins stay at least 0.12 dB inside 0.2 to 0.8 dB at every corner (about 2.5 of the
steps bench's worst coarse-step sigma). The word under mismatch: see the failure notes, 63.

**Crossings, run once outside CI.** The fine bench at fast and hot on the low logic supply
(`signoff sim signoff/bomvar.toml fine --corner fast_hot --at vddd=1.08`, before the bench took
the line estimates): fine_match 0.009, loss at fine 0 1.40 dB. The outputs DC-coupled to a load at a 0.8 V common mode (a scratch
copy of the word bench of the time, code 0 at fine 0 to 5, each pin through 1 kohm to 0.8 V,
slow_cold and slow_hot, on the stage before F5 was centred): the stage's channels stay at 5 to
7 uV behind its DC blocks, F5 2.515 and 2.532 dB (2.523 and 2.528 with the floating port, in
the CI run of 1427c06). slow_cold, the slow and cold case, is one of the five
corners of every row. Nothing missed.

**A planted fault.** tests/faults/fine_shunt_bit_low.patch labels the gate resistor of the
shunt stack S3 fine_en[1] for fine_en[2]: the steps from fine 1 to 2 and 2 to 3 become about
0.78 and 0.23 dB in the whole macro, and the fine bench's step row on the stage alone
(fine_stage_step_min: 0.24 dB under the patch at tt) catches it (signoff's fault check), so the
fault reruns the fine bench, not the whole macro's 36 settings, at every corner.

## 12. Sign-off cost

The operating point is the unit of CI's cost: each takes a dynamic gmin stepping of about 700
Newton iterations (the kit's npn13G2 meets a NaN at the first iteration on devices at zero or
reverse Vbe, the dummies and compensation junctions; design failures, 19, 41, 55, 65). What
the benches do so that no operating point is computed twice or for nothing (the review of the
drawn buffer and the gain word, L4):

- Codes and fine settings are set by `alter` on the enables' sources, from the sequencer's
  table as control vectors (spice/codes.spice), in the steps, stability and model benches: the
  netlist is not re-expanded between settings (design failures, 62).
- One whole-macro run of the 36 settings a corner (the model bench's macro.sp) gives both the
  model's comparison and the gain word's rows (section 11).
- The stability bench runs one single-ended sp a code and takes its three floating-port cases
  (the output common mode open, at 25 ohm, shorted) by terminating the mixed-mode common-mode
  port; the floating port with the common mode at 25 ohm is run at code 0 as the check of the
  conversion (K and mu within 1.2e-5 of the four runs at tt).
- The planted fault in the fine stage is caught by the fine bench, which runs the stage alone.
- The steps bench steps gmin in tenfold steps (gminfactor 10, its deck alone), every figure
  within 2e-5 dB of the finer stepping's over the 150 samples: 14 % less of a sample's CPU on
  the schematic cells (design failures, 69), but 7 % more on the netlist with the drawn bias
  and switch cells (one sample at tt; design failures, 73), so it is to be weighed again.
- The code-change transient solves with KLU (its deck alone), whose cost does not hang on
  Sparse's ordering of the drawn switch cell's netlist (design failures, 72).

Side by side with a293b16 on one 8-core machine: 211.8 against 258.4 CPU-minutes, 82.0 %, for
the cost changes alone; 145.9 against 138.4, 105.4 %, for the tree with the drawn bias and
switch cells (47706cf, on a faster machine), whose extraction gives each finger of the
selectors a device of its own (README.md, 4; design failures, 73). Not done: an operating point found without the stepping (op-direct), and the
kick bench's 14 transients a corner, each with its own operating point.
