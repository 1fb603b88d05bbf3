* bomvar tests: a known two-port for the Touchstone writer, six identical "codes"
* A 50 ohm series resistor from port 1 (rfin, 50 ohm) to port 2 (100 ohm, its other side on
* ground). With Z = 50, Z01 = 50, Z02 = 100, worked out:
*   S11 = (Z + Z02 - Z01) / (Z + Z01 + Z02) = 100 / 200 = 0.5
*   S22 = (Z + Z01 - Z02) / (Z + Z01 + Z02) = 0
*   S21 = S12 = 2 sqrt(Z01 Z02) / (Z + Z01 + Z02) = 2 sqrt(5000) / 200 = 0.70711
* at every frequency, 18 to 30 GHz in 0.5 GHz steps, as the codes bench writes them.
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
r1 rfin outp 50
vout outp 0 dc 0 ac 0 portnum 2 z0 100
.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5
  sp lin 25 18e9 30e9
  wrdata codes_c{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
end
.endc
.end
