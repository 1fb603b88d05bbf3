* ------------------------------------------------------------------------------
* bomvar: test case: the amplifier at code 0 with its ports swapped
* ------------------------------------------------------------------------------
* amp_codes.cir at code 0 with its port numbers swapped: portnum 1 on the
* 100 ohm output, portnum 2 on the 50 ohm input.  Written as codes_c0.txt it is
* a file that the codes reduction must refuse: |S12| = 11.6 dB > |S21| = 0.
v1 in 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 60
g1 on op in 0 0.1
rl op on 100
cout op on 20f
v2 op on dc 0 ac 1 portnum 1 z0 100
rg on 0 1e12
.control
set wr_singlescale
set wr_vecnames
sp lin 3 23g 25g
wrdata codes_c0.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
