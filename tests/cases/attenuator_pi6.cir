* ------------------------------------------------------------------------------
* bomvar: test case: a 6 dB pi attenuator between 50 ohm ports
* ------------------------------------------------------------------------------
* 6.02 dB pi attenuator between two grounded 50 ohm ports
* K = 2 (S21 = 1/K): shunt R = Z0 (K+1)/(K-1) = 150, series R = Z0 (K^2-1)/(2K) = 37.5.
* Worked out, port 2 terminated: 150 || 50 = 37.5; + 37.5 = 75; 75 || 150 = 50,
* so S11 = S22 = 0. V(p1) = Vs/2, V(p2) = V(p1) x 37.5/75 = Vs/4, and with equal
* references S21 = 2 V(p2)/Vs = 0.5 (-6.0206 dB), S12 = S21 (reciprocal).
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
r1 p1 0 150
r2 p1 p2 37.5
r3 p2 0 150
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
sp lin 3 23g 25g
wrdata attenuator_pi6.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
