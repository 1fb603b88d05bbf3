* ------------------------------------------------------------------------------
* bomvar: test case: a series resistor into a grounded 100 ohm port
* ------------------------------------------------------------------------------
* Series R = 30 ohm from a 50 ohm port to a grounded 100 ohm port
* Worked out (power waves, real references z01 = 50, z02 = 100):
*   Zin = R + 100 = 130         S11 = (Zin - 50)/(Zin + 50) = (R + 50)/(R + 150) = 80/180 = 0.444444
*   a1 = Vs / (2 sqrt 50), V2 = Vs 100/(R + 150), b2 = V2 / sqrt 100
*   S21 = b2/a1 = 2 sqrt(50 x 100)/(R + 150) = 141.4214/180 = 0.785674
*   S22 = (R + 50 - 100)/(R + 150) = -20/180 = -0.111111,  S12 = S21
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in op 30
v2 op 0 dc 0 ac 1 portnum 2 z0 100
.control
set wr_singlescale
set wr_vecnames
sp lin 3 23g 25g
wrdata series_r_grounded.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
