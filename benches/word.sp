* ------------------------------------------------------------------------------
* bomvar: word bench: S-parameters at 23, 24 and 25 GHz for each of the 36 gain settings
* ------------------------------------------------------------------------------
* The gain word g = 6 code + fine (bomvar design, 11): every code 0 to 5 with every fine setting
* 0 to 5, the whole macro, ports as in the codes bench (rfin 50 ohm; a floating 100 ohm port
* between outp and outn). Each setting's S-parameters go to word_cK_fJ.txt; python/reduce.py
* word reduces them to the word's figures. The fine stage changes no operating point before its
* DC blocks, but each setting is its own run, so nothing here rests on that.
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
  foreach j 0 1 2 3 4 5
    alterparam code = $k
    alterparam fine = $j
    reset
    sp lin 3 23e9 25e9
    wrdata word_c{$k}_f{$j}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
end
.endc
.end
