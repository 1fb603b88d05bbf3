* ------------------------------------------------------------------------------
* bomvar: model bench, the buffer's DC large-signal sweep (its compression)
* ------------------------------------------------------------------------------
* The buffer cell as in block run 2, but with its two output DC blocks shorted (model.py
* writes bomvar_buffer_dc from the cell as signoff supplies it, into buffer_dc.inc): at 24
* GHz they pass the signal, at DC they would cut the load off. The load sits between the
* outputs, so it carries only the differential swing, as the AC-coupled load does: the
* resistance that the step-up, the fine stage, the coil and the 100 ohm port present at the
* cell's outputs at 24 GHz at this corner (rload_dc, Re of block run 2's ve / ie, in
* bufdc_load.inc), so that the followers clip at the current they clip at on the chip. cp
* and cn are driven at their DC level +- vd / 2, vd from -0.6 to 0.6 V, and vbias is
* loaded by the input pair's draw (front_dc.inc, as in block run 2); v(outp,outn) into
* bufdc.txt.
.param code = 0
.include $ROOT/benches/feed.inc
.include buffer_dc.inc
.include front_dc.inc
.include bufdc_load.inc
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
ivb vbias 0 dc {ivb}
* op and on, the DC blocks' far plates and the cell's outputs, into rload_dc
xbuf cp cn outp outn vbuf vdd 0 bomvar_buffer_dc
vdif dif 0 dc 0
ecp cp 0 vol = 'vcp_dc + 0.5 * v(dif)'
ecn cn 0 vol = 'vcn_dc - 0.5 * v(dif)'
rl outp outn {rload_dc}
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
