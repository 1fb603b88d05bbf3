* ------------------------------------------------------------------------------
* bomvar: steps bench: differential output voltage at 24 GHz for each code, one mismatch sample a run
* ------------------------------------------------------------------------------
* signoff draws the sample (samples = 30 on the step rows); it holds across alterparam and
* reset, so the six codes see the same devices. python/reduce.py steps gives step1_db ..
* step5_db = 20 log10 |vd(k-1) / vd(k)|.
.param code = 0
.include macro.inc
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5
  alterparam code = $k
  reset
  ac lin 1 24e9 24e9
  let vd = v(outp) - v(outn)
  wrdata steps_c{$k}.txt vd
end
.endc
.end
