bomvar codes: S-parameters at 23, 24 and 25 GHz for each gain code 0 (maximum gain) to 5
* Port 1: rfin, 50 ohm single-ended. Port 2: floating 100 ohm between outp and outn (review R4:
* a grounded port would pull the follower emitters at DC). Each code's S-parameters go to
* codes_cK.txt; python/reduce.py codes reduces them to the figures.
.param code = 0
.include macro.inc
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout outp outn dc 0 ac 0 portnum 2 z0 100
* DC references for the floating port: 1 Mohm leaves the output common mode open
rcmp outp 0 1meg
rcmn outn 0 1meg
.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5
  alterparam code = $k
  reset
  sp lin 3 23e9 25e9
  wrdata codes_c{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
end
.endc
.end
