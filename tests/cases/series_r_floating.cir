* ------------------------------------------------------------------------------
* bomvar: test case: a series resistor into a floating 100 ohm port
* ------------------------------------------------------------------------------
* Series R = 30 ohm to a floating 100 ohm port, through an ideal 1:1 transformer
* (the differential form: the port sits between op and on, as
* in the codes bench).  The transformer is two controlled sources:
*   e1: V(a, on) = n V(in)       the secondary winding
*   f1: I(in -> 0) = n I(vs)     the primary draws n times the secondary current
* With n = 1 it only lifts the port off ground, so the answer is case b's:
*   S11 = (R + 50)/(R + 150) = 0.444444,  S21 = 2 sqrt(5000)/(R + 150) = 0.785674,
*   S22 = (R - 50)/(R + 150) = -0.111111.
* rg only gives the floating secondary a DC reference; no current flows in it.
v1 in 0 dc 0 ac 1 portnum 1 z0 50
e1 a on in 0 1
vs a b 0
f1 in 0 vs 1
r1 b op 30
v2 op on dc 0 ac 1 portnum 2 z0 100
rg on 0 1e12
.control
set wr_singlescale
set wr_vecnames
sp lin 3 23g 25g
wrdata series_r_floating.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
