* ------------------------------------------------------------------------------
* bomvar: model bench's cross-check, the transistors' compression at 24 GHz, code 0
* ------------------------------------------------------------------------------
* The whole macro (benches/macro.inc, as the codes bench) at code 0, a 24 GHz tone of peak
* EMF {amp} behind 50 ohm at rfin, the output into a floating 100 ohm. 2 ns from the
* operating point, so that the bias nets settle under the tone; crosscheck.py takes the
* fundamental of v(outp,outn) over the last 8 periods of tone.txt.
.param code = 0
.param amp = 0.01
.include $ROOT/benches/macro.inc
vs src 0 dc 0 sin(0 {amp} 24e9)
rs src rfin 50
rl outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 2n 0 0.5p
let vod = v(outp) - v(outn)
wrdata tone.txt vod
.endc
.end
