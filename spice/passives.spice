* bomvar passives: lumped models of the parts outside the drawn core (not drawn).
* Each spiral has Q = 10 at 24 GHz: its own DC resistance rdc in series, and the rest of the
* loss as a parallel R = qp * w0 * L, which vanishes at DC, with 1/qp = 1/Q - rdc/(w0 L) so that
* the two together give Q (review R3: a series R = w0 L / Q would also be a DC resistor and
* would debias the Vbe-referenced input pair).

* Balun with centre tap: 50 ohm single-ended rfin to the differential input inp/inn.
* cs tunes out the leakage inductance that the primary shows at 24 GHz and blocks DC at rfin.
* The centre tap takes the input bias (vbias) through rfeed, and is damped to ground by the
* series rcm + ccm, so the common mode of the untailed pair is terminated (review R8).
.subckt bomvar_balun rfin inp inn vbias gnd
.param w0 = {2 * 3.14159265 * 24e9}
.param lp = 450p ls = 350p kps = 0.85 q = 10 rdcp = 0.5 rdcs = 0.3
cs rfin pri 120f
l1 pri p1 {lp}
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
rfeed vbias ct 20
rcm ct ctm 25
ccm ctm gnd 2p
.ends bomvar_balun

* Emitter degeneration pair Le: its real part w_T * Le sets the input resistance.
.subckt bomvar_le ep en gnd
.param w0 = {2 * 3.14159265 * 24e9}
.param le = 60p q = 10 rdc = 0.3
lep ep mp {le}
rdcp mp gnd {rdc}
rqp ep gnd {w0 * le / (1 / q - rdc / (w0 * le))}
len en mn {le}
rdcn mn gnd {rdc}
rqn en gnd {w0 * le / (1 / q - rdc / (w0 * le))}
.ends bomvar_le

* Load pair: L resonates the collector line (about 300 fF with the compensation junctions)
* near 24 GHz; rl in parallel with the inductor's own Q loss (about 340 ohm) gives about
* 160 ohm a side. A lower total R would cost gain; a higher one would make the output-node
* phase more sensitive to the code (omega R dC).
.subckt bomvar_load cp cn vdd gnd
.param w0 = {2 * 3.14159265 * 24e9}
.param lload = 185p q = 10 rl = 300 rdc = 0.5
llp vdd mp {lload}
rdcp mp cp {rdc}
rqp vdd cp {w0 * lload / (1 / q - rdc / (w0 * lload))}
rlp vdd cp {rl}
lln vdd mn {lload}
rdcn mn cn {rdc}
rqn vdd cn {w0 * lload / (1 / q - rdc / (w0 * lload))}
rln vdd cn {rl}
.ends bomvar_load
