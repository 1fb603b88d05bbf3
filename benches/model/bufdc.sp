* ------------------------------------------------------------------------------
* bomvar: model bench, the buffer's DC large-signal sweep (its compression)
* ------------------------------------------------------------------------------
* The buffer cell as in block run 2, but with its two output DC blocks shorted (model.py
* writes bomvar_buffer_dc from the cell as signoff supplies it, into buffer_dc.inc): at 24
* GHz they pass the signal, at DC they would cut the load off. The 100 ohm load sits
* between the outputs, so it carries only the differential swing, as the AC-coupled load
* does. cp and cn are driven at their DC level +- vd / 2, vd from -0.6 to 0.6 V, and vbias is
* loaded by the input pair's draw (front_dc.inc, as in block run 2); v(outp,outn) into
* bufdc.txt.
.param code = 0
.include $ROOT/benches/feed.inc
.include buffer_dc.inc
.include front_dc.inc
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
ivb vbias 0 dc {ivb}
* op and on, the DC blocks' far plates and the cell's outputs, into the 100 ohm load: the
* step-up's series spirals are a short at DC, and the fine stage, matched, loads the buffer with
* the same 100 ohm
xbuf cp cn outp outn vbuf vdd 0 bomvar_buffer_dc
vdif dif 0 dc 0
ecp cp 0 vol = 'vcp_dc + 0.5 * v(dif)'
ecn cn 0 vol = 'vcn_dc - 0.5 * v(dif)'
rl outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
.control
set wr_singlescale
set wr_vecnames
dc vdif -0.6 0.6 0.01
let vod = v(outp) - v(outn)
let vd = v(cp) - v(cn)
wrdata bufdc.txt vd vod
.endc
.end
