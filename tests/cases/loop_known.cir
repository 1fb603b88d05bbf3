* bomvar test case: a loop of known gain, read through Tian's probe
* ------------------------------------------------------------------------------
* A two-pole loop loaded at its break: node b (the loop's input) has rin || cin to ground;
* gcc draws gm * v(b) out of n1 (r1 || c1); ebuf copies n1 to e, and ro joins e to a, the
* loop's output. The probe is the loop bench's: vprb from a to b (0 V DC), iprb into b.
* Loaded by rin || cin, the loop gain is exactly
*     T(s) = gm * Z1(s) * Zin(s) / (ro + Zin(s)),  Z1 = r1 || c1,  Zin = rin || cin,
* positive at DC (negative feedback): T(0) = 0.01 * 10k * 2k / 2.5k = 80 (38.06 dB),
* poles at 1.59 MHz (r1 c1) and 398 MHz (ro || rin with cin); |T| = 1 near 122 MHz, where
* the phase margin is about 73.7 deg. Writes loop_v.txt (vprb ac 1) and loop_i.txt (iprb ac 1).
rin b 0 2k
cin b 0 1p
gcc n1 0 b 0 10m
r1 n1 0 10k
c1 n1 0 10p
ebuf e 0 n1 0 1
ro e a 500
vprb a b dc 0 ac 1
iprb 0 b dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e3 1e10
wrdata loop_v.txt v(b) i(vprb)
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 20 1e3 1e10
wrdata loop_i.txt v(b) i(vprb)
.endc
.end
