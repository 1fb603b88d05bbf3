* ------------------------------------------------------------------------------
* bomvar: model bench, the transistors' S21 at 24 GHz for each gain code (the whole macro)
* ------------------------------------------------------------------------------
* The macro as the codes bench simulates it (benches/macro.inc: spice/bomvar.spice, the
* extracted core and its lines, the feed), ports as there: port 1 rfin at 50 ohm, port 2 a
* floating 100 ohm port between outp and outn. One sp point a setting (code K, fine J), into
* macro_cK_fJ.txt.
* model.py prepends the corner's header and the cells, and replaces $ROOT.
.param code = 0
.include $ROOT/benches/macro.inc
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
    sp lin 1 24e9 24e9
    wrdata macro_c{$k}_f{$j}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
end
.endc
.end
