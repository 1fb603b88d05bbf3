* ------------------------------------------------------------------------------
* bomvar: S21 from 18 to 30 GHz for each gain code, for the datasheet's plot (make plots)
* ------------------------------------------------------------------------------
* The codes bench's ports (rfin at 50 ohm; a floating 100 ohm port between outp and outn),
* swept wide: each code's S-parameters go to plot_s21_cK.txt, which python/plots.py draws.
* Prints c0_s21_24g_db, code 0's |S21| at 24 GHz, so that the run shows its circuit.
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
  sp lin 121 18e9 30e9
  wrdata plot_s21_c{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  if $k eq 0
    let c0_s21_24g_db = 20 * log10(abs(s_2_1[60]))
    echo "c0_s21_24g_db = $&c0_s21_24g_db"
  end
end
.endc
.end
