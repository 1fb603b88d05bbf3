* ------------------------------------------------------------------------------
* bomvar: test case: an ideal centre-tapped balun as a three-port
* ------------------------------------------------------------------------------
* Ideal centre-tapped 1:1 balun as a single-ended three-port.
* Ports in ngspice's numbering: 1 rfin, 2 outp, 3 outn, all grounded 50 ohm.
* Each half-winding: V(half) = g V(in), g = 1/2 (1:1 overall, centre tap ct at
* ground); the primary draws g times each half's current (ampere-turns).
* The DC blocks cbp, cbn are what the design review, R4, asks of any deck in this form: a
* grounded port stamps its z0 at DC, so on the macro it would sink bias current.
* Here there is no bias, and 1 uF is a short at 24 GHz (7e-9 ohm).
*
* Single-ended S, worked out (drive rfin: V(in) = Vs 100/150, V(outp) = -V(outn) = Vs/3;
* drive outn: V(in) = -Vs/3, V(outp) = -Vs/6, V(outn) = Vs/6; outp likewise):
*            rfin   outp   outn
*   rfin  [  1/3    2/3   -2/3 ]
*   outp  [  2/3   -2/3   -1/3 ]
*   outn  [ -2/3   -1/3   -2/3 ]       (unitary: lossless)
* Mixed mode, pair (outp, outn), d = (p - n)/sqrt 2, 100 ohm:
*   Sds = (S(outp,rfin) - S(outn,rfin))/sqrt 2 = (4/3)/sqrt 2 = 0.942809
*   Sss = 1/3, Sdd = -1/3, Scs = 0, Scc = -1 (the grounded centre tap shorts the common mode)
* = balun_floating.cir's two-port.
v1 in 0 dc 0 ac 1 portnum 1 z0 50
ep xp ct in 0 0.5
vsp xp wp 0
en ct xn in 0 0.5
vsn on2 xn 0
fp in 0 vsp 0.5
fn in 0 vsn 0.5
vct ct 0 0
cbp wp outp 1u
cbn outn on2 1u
v2 outp 0 dc 0 ac 1 portnum 2 z0 50
v3 outn 0 dc 0 ac 1 portnum 3 z0 50
.control
set wr_singlescale
set wr_vecnames
sp lin 3 23g 25g
wrdata balun_3port.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
