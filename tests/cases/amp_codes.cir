* ------------------------------------------------------------------------------
* bomvar: test case: a six-code amplifier with a known answer
* ------------------------------------------------------------------------------
* Six-code transconductance amplifier, 50 ohm in, floating 100 ohm out: the
* codes bench's file set (codes_c0..c5.txt) from a circuit whose answer is known.
* Code k: gm_k = 0.1 S x 10^(-3k/20), so every step is 3 dB exactly.
* Worked out (power waves, z0 50 and 100):
*   rin = 60:  S11 = (60 - 50)/(60 + 50) = 1/11 = -20.8279 dB at every code
*   V(in) = Vs 60/110; the output sees rl || port = 50 ohm || cout (20 fF)
*   Z = 50/(1 + j w 50 cout), w 50 cout = 2 pi 24e9 x 50 x 20e-15 = 0.150796
*   S21 = (V2/sqrt 100)/(Vs/(2 sqrt 50)) = gm (60/110) Z 2 sqrt(50)/10
*   |S21_0| = 0.1 x 0.545455 x 50 x 1.414214/sqrt(1.022739) = 3.81406 = 11.6275 dB
*   phase -atan(0.150796) = -8.5755 deg at every code: spread 0, range 15 dB
*   S22: 100 ohm || cout against the 100 ohm port, x = w 100 cout = 0.301593:
*   S22 = -jx / (2 + jx), |S22| = 0.149109 = -16.530 dB at every code
*   S12 = 0 (unilateral), so the port check passes.
* g1 drives current out of op's side into op: V(op) - V(on) = + gm V(in) Z.
v1 in 0 dc 0 ac 1 portnum 1 z0 50
rin in 0 60
g1 on op in 0 0.1
rl op on 100
cout op on 20f
v2 op on dc 0 ac 1 portnum 2 z0 100
rg on 0 1e12
.control
set wr_singlescale
set wr_vecnames
sp lin 3 23g 25g
wrdata codes_c0.txt s_1_1 s_2_1 s_1_2 s_2_2
alter g1 gain=0.0707945784
sp lin 3 23g 25g
wrdata codes_c1.txt s_1_1 s_2_1 s_1_2 s_2_2
alter g1 gain=0.0501187234
sp lin 3 23g 25g
wrdata codes_c2.txt s_1_1 s_2_1 s_1_2 s_2_2
alter g1 gain=0.0354813389
sp lin 3 23g 25g
wrdata codes_c3.txt s_1_1 s_2_1 s_1_2 s_2_2
alter g1 gain=0.0251188643
sp lin 3 23g 25g
wrdata codes_c4.txt s_1_1 s_2_1 s_1_2 s_2_2
alter g1 gain=0.0177827941
sp lin 3 23g 25g
wrdata codes_c5.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
