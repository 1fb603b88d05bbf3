* ------------------------------------------------------------------------------
* bomvar: codes bench: S-parameters from 18 to 30 GHz for each gain code 0 (maximum gain) to 5
* ------------------------------------------------------------------------------
* Port 1: rfin, 50 ohm single-ended. Port 2: floating 100 ohm between outp and outn (a
* grounded port would pull the follower emitters at DC). Each code's S-parameters, 18 to 30
* GHz in 0.5 GHz steps, go to codes_cK.txt; python/reduce.py codes reduces them to the figures
* (at 23, 24 and 25 GHz), python/touchstone.py writes them as Touchstone files (make
* touchstone). Code 0 is also swept from
* 14 to 34 GHz in 0.1 GHz steps: c0_peak_ghz is where its |S21| peaks, c0_peak_db its value
* there (the load's tuning over the corners).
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
  sp lin 25 18e9 30e9
  wrdata codes_c{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
end
alterparam code = 0
reset
sp lin 201 14e9 34e9
let s21mag = abs(s_2_1)
let s21max = vecmax(s21mag)
let n = length(s21mag)
let i = 0
let fpeak = 0
while i < n
  if s21mag[i] ge s21max
    let fpeak = frequency[i]
  end
  let i = i + 1
end
let c0_peak_ghz = real(fpeak) / 1e9
let c0_peak_db = 20 * log10(s21max)
echo "c0_peak_ghz = $&c0_peak_ghz"
echo "c0_peak_db = $&c0_peak_db"
.endc
.end
