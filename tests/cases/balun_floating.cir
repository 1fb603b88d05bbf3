* ------------------------------------------------------------------------------
* bomvar: test case: an ideal balun into a floating 100 ohm port
* ------------------------------------------------------------------------------
* Ideal 1:1 balun, 50 ohm single-ended in, floating 100 ohm port out.
* The two-port that the three-port deck (balun_3port.cir) must reduce to.
* Secondary n = 1, load 100: Zin = 100/n^2 = 100.
*   S11 = (100 - 50)/(100 + 50) = 1/3
*   S21 = 2 n sqrt(50 x 100)/(100 + 50 n^2) = 141.4214/150 = 0.942809 (-0.5115 dB), phase 0
*   S22 = (50 n^2 - 100)/(50 n^2 + 100) = -1/3
v1 in 0 dc 0 ac 1 portnum 1 z0 50
e1 a on in 0 1
vs a op 0
f1 in 0 vs 1
v2 op on dc 0 ac 1 portnum 2 z0 100
rg on 0 1e12
.control
set wr_singlescale
set wr_vecnames
sp lin 3 23g 25g
wrdata balun_floating.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
