* ------------------------------------------------------------------------------
* bomvar: spirals bench: the codes bench's S-parameters with every spiral 10 % low and high
* ------------------------------------------------------------------------------
* The lumped spirals' tolerance, a crossing of the passives with the transistors' corners: every
* spiral's L and own C 10 % low (spiral_scale 0.9 in spice/passives.spice), then 10 % high
* (1.1); the Q resistors follow L, so Q stays 10. Ports as in the codes bench (rfin 50 ohm, a
* floating 100 ohm output port), 23, 24 and 25 GHz, codes 0 to 5, into codes_llo_cK.txt and
* codes_lhi_cK.txt; python/reduce.py spirals gives the codes bench's row figures for each, with
* the suffixes _llo and _lhi. A bench of its own, so that a fault rerunning a codes row does
* not run these too.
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
alterparam spiral_scale = 0.9
foreach k 0 1 2 3 4 5
  alterparam code = $k
  reset
  sp lin 3 23e9 25e9
  wrdata codes_llo_c{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
end
alterparam spiral_scale = 1.1
foreach k 0 1 2 3 4 5
  alterparam code = $k
  reset
  sp lin 3 23e9 25e9
  wrdata codes_lhi_c{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
end
.endc
.end
