* ------------------------------------------------------------------------------
* bomvar: the passives outside the drawn core (lumped, Q = 10, not drawn)
* ------------------------------------------------------------------------------
* Each spiral has Q = 10 at 24 GHz: its own DC resistance rdc in series, and the rest of the
* loss as a parallel R = qp * w0 * L, which vanishes at DC, with 1/qp = 1/Q - rdc/(w0 L) so that
* the two together give Q (a series R = w0 L / Q would also be a DC resistor and would debias
* the Vbe-referenced input pair). Each spiral also carries its own capacitance to substrate,
* about 0.07 fF per pH at its open ends (a spiral of 100 to 150 um on the top metals): this C
* is counted in the tuning. Every plain resistor and capacitor beside them is a kit device
* (cap_cmim, rsil, rppd), so it follows the res and cap corners and their mismatch.
* spiral_scale scales every spiral's L and its own C together (1 as designed); the Q resistors
* follow L, so Q stays 10 at 24 GHz. The spirals and noise benches also run at 0.9 and 1.1, the
* spirals' tolerance (bomvar design, 4).
.param spiral_scale = 1

* Balun with centre tap: 50 ohm single-ended rfin to the differential input inp/inn.
* xcs (cap_cmim 20 um square, about 600 fF) tunes out the leakage inductance that the primary
* shows at 24 GHz and blocks DC at rfin. lp, ls and xcs are set for noise first: the drawn
* input line's series R and the emitter line's L and C moved the optimum, and 480 / 520 pH with
* Le at 20 pH gave the least NF at slow_hot with S11 still near -25 dB (design failures, 36).
* The centre tap takes the input bias (vbias) through xrfeed (rsil, about 20 ohm), and is
* damped to ground by xrcm (rsil, about 25 ohm) in series with xccm (cap_cmim 36 um square,
* about 1.9 pF), so the common mode of the untailed pair is terminated. cpri, cinp, cinn: the windings' own capacitance at their open ends.
.subckt bomvar_balun rfin inp inn vbias gnd
.param w0 = {2 * 3.14159265 * 24e9}
.param lp = {480p * spiral_scale} ls = {520p * spiral_scale} kps = 0.85 q = 10 rdcp = 0.5 rdcs = 0.3
.param cpri = {33f * spiral_scale} csec = {18f * spiral_scale}
xcs rfin pri cap_cmim w=20u l=20u
l1 pri p1 {lp}
cp1 pri gnd {cpri}
rdc1 p1 gnd {rdcp}
rq1 pri gnd {w0 * lp / (1 / q - rdcp / (w0 * lp))}
* the secondary as two tightly coupled halves (0.98), ls in all
l2a inp s2a {ls / 4}
rdc2a s2a ct {rdcs}
l2b ct s2b {ls / 4}
rdc2b s2b inn {rdcs}
rq2 inp inn {w0 * ls / (1 / q - 2 * rdcs / (w0 * ls))}
k1 l1 l2a {kps}
k2 l1 l2b {kps}
k3 l2a l2b 0.98
cinp inp gnd {csec}
cinn inn gnd {csec}
xrfeed vbias ct gnd rsil w=2u l=4.5u
xrcm ct ctm gnd rsil w=2u l=6u
xccm ctm gnd cap_cmim w=36u l=36u
.ends bomvar_balun

* Emitter degeneration pair Le: its real part w_T * Le sets the input resistance. 20 pH, since
* the drawn emitter line already adds its own L (about 21 pH at the port) and C; more Le costs NF
* (50 pH: 0.2 dB at slow_hot). At 20 pH the spiral's 0.3 ohm is its whole Q = 10 loss.
* cle: each spiral's own capacitance at its open end.
.subckt bomvar_le ep en gnd
.param w0 = {2 * 3.14159265 * 24e9}
.param le = {20p * spiral_scale} q = 10 rdc = 0.3 cle = {1.6f * spiral_scale}
lep ep mp {le}
cep ep gnd {cle}
cen en gnd {cle}
rdcp mp gnd {rdc}
rqp ep gnd {w0 * le / (1 / q - rdc / (w0 * le))}
len en mn {le}
rdcn mn gnd {rdc}
rqn en gnd {w0 * le / (1 / q - rdc / (w0 * le))}
.ends bomvar_le

* Load spiral pair: L with its Q = 10 loss and its own capacitance (csp at the collector end;
* the vdd end is AC ground).
.subckt bomvar_load_spiral cp cn vdd gnd
.param w0 = {2 * 3.14159265 * 24e9}
.param lload = {128p * spiral_scale} q = 10 rdc = 0.5 csp = {9.3f * spiral_scale}
llp vdd mp {lload}
rdcp mp cp {rdc}
rqp vdd cp {w0 * lload / (1 / q - rdc / (w0 * lload))}
csp cp gnd {csp}
lln vdd mn {lload}
rdcn mn cn {rdc}
rqn vdd cn {w0 * lload / (1 / q - rdc / (w0 * lload))}
csn cn gnd {csp}
.ends bomvar_load_spiral

* Load pair: the spirals resonate the collector line (the drawn core's extracted line, the
* compensation junctions, the cascodes, the buffer and the spirals' own csp) near 24 GHz,
* centred so that the corners' S21 at 24 GHz is about even (the peak moves from slow_hot to
* fast_cold by about 10 %): 128 pH on the line as drawn with its shields and 20 um plates
* (about 280 fF at tt with the output's input, unit bench), a step below the 129 pH set before
* the fine stage so that its loss leaves S21 with every spiral 10 % high about as much margin
* as NF with them 10 % low (design failures, 58). No resistor beside them: the spirals' own Q = 10 loss, Q / (omega C)
* at resonance, already sets the tank's R, and an rppd in parallel (300 ohm before) cost 3.5 dB
* of S21 and 0.5 dB of NF at slow_hot once the drawn line had added its capacitance
* (design failures, 35); the phase row keeps its margin at the higher R.
.subckt bomvar_load cp cn vdd gnd
xsp cp cn vdd gnd bomvar_load_spiral
.ends bomvar_load

* Output step-up's series spirals: with the fine stage's input capacitance in shunt (its bridge
* fingers, about 70 fF a side; xschem/bomvar_fine.sch) they take the follower's 26 to 52 ohm a
* side (after its DC block) up to the 50 ohm a side of the 100 ohm output, an L-section: 200 pH
* (30 ohm at 24 GHz) in series, set on the drawn buffer for the least of the worst S22 over the
* corners (design failures, 54; the buffer's own 6.4 um shunt MIMs went when the stage's
* capacitance took their place, 58). op and on are the DC blocks' far plates; outp and outn
* here are the stage's inputs; the spirals' own C sits half at each end.
.subckt bomvar_stepup op on outp outn gnd
.param w0 = {2 * 3.14159265 * 24e9}
.param lsu = {200p * spiral_scale} q = 10 rdc = 0.3 csu = {5f * spiral_scale}
llp op mp {lsu}
rdcp mp outp {rdc}
rqp op outp {w0 * lsu / (1 / q - rdc / (w0 * lsu))}
cop op gnd {csu}
cpp outp gnd {csu}
lln on mn {lsu}
rdcn mn outn {rdc}
rqn on outn {w0 * lsu / (1 / q - rdc / (w0 * lsu))}
con on gnd {csu}
cnn outn gnd {csu}
.ends bomvar_stepup

* Output coil: a series spiral a side between the fine stage's DC blocks and the pins, 150 pH
* (23 ohm at 24 GHz, about 0.25 dB of loss at Q = 10): with the stage's own capacitance at its
* output (its bridge fingers, about 70 fF a side) a low-pass half-section to 50 ohm a side, so
* that the pins see 100 ohm (the s22 and word_s22 rows; bomvar design, 11).
.subckt bomvar_outcoil fp fn outp outn gnd
.param w0 = {2 * 3.14159265 * 24e9}
.param lco = {150p * spiral_scale} q = 10 rdc = 0.3 cco = {5f * spiral_scale}
llp fp mp {lco}
rdcp mp outp {rdc}
rqp fp outp {w0 * lco / (1 / q - rdc / (w0 * lco))}
cfp fp gnd {cco}
cpp outp gnd {cco}
lln fn mn {lco}
rdcn mn outn {rdc}
rqn fn outn {w0 * lco / (1 / q - rdc / (w0 * lco))}
cfn fn gnd {cco}
cnn outn gnd {cco}
.ends bomvar_outcoil
