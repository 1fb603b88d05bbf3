* ------------------------------------------------------------------------------
* bomvar: model bench, the compiled model's compression at 24 GHz, code 0
* ------------------------------------------------------------------------------
* A 24 GHz tone from 50 ohm into rfin, the output into a floating 100 ohm, at available
* input powers from -40 to +5 dBm in 1 dB steps (amplitude sqrt(8 * 50 * P)). Each run is 12
* periods; model_fit.fundamental takes the last 8, into tone_NN.txt (NN = dBm + 40).
.include model_card.inc
.param amp = 0.01
vs src 0 dc 0 sin(0 {amp} 24e9)
rs src rfin 50
rl outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
vcode code 0 dc 0
vfine fine 0 dc 0
nmodel rfin outp outn code fine bomvar_fit
.control
pre_osdi bomvar.osdi
set wr_singlescale
set wr_vecnames
let p = -40
while p le 5
  let a = sqrt(8 * 50 * 1e-3 * 10^(p / 10))
  alter @vs[sin] = [ 0 $&a 24e9 ]
  tran 0.5p 500p 0 0.5p
  let vod = v(outp) - v(outn)
  let n = p + 40
  wrdata tone_{$&n}.txt vod
  destroy all
  let p = p + 1
end
.endc
.end
