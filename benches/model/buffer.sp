* ------------------------------------------------------------------------------
* bomvar: model bench, block run 2: the buffer into 100 ohm, driven at cp and cn
* ------------------------------------------------------------------------------
* The buffer cell and its step-up (bomvar_output), the fine stage at fine 0 and the output coil,
* as at the top level, with the buffer's sinks biased by the bias cell (fed as on the chip, benches/feed.inc),
* its inputs driven by ideal sources at the front's DC levels and vbias loaded by the input
* pair's draw, as in the macro (front_dc.inc: from the front's operating point; before the
* front has run, vdd and no draw), its outputs into a floating 100 ohm. Two .ac points at
* 24 GHz, 1 V at cp alone, then at cn alone, into buffer_p_f0.txt and buffer_n_f0.txt: the currents
* into cp and cn (the input admittances y11, y21 and y12, y22) and v(outp,outn) (the gains
* a_p, a_n), with ve = v(op,on) at the buffer cell's outputs (the DC blocks' far plates) and
* ie, the differential current out of them into the step-up, (i_out,p - i_out,n) / 2, read in
* the output lines' series L (layout/bomvar_buffer_wiring.spice): the load the followers see at
* 24 GHz, ve / ie, and their current per input volt, for the clip (python/bomvar_rf/model_fit.py,
* emitter_load). The operating point gives ibuf, the buffer's draw on vbuf, printed as
* model_ibuf. Then the same two points at fine 1 to 5 (buffer_p_fJ.txt, buffer_n_fJ.txt): the
* fine stage's gain and phase against fine 0's.
.param code = 0
.include $ROOT/benches/feed.inc
.include $ROOT/spice/passives.spice
.include $ROOT/spice/bomvar_output.spice
.include front_dc.inc
xbias irefp vbias vb_on vb_off vbufb vdd 0 bomvar_bias
vibuf vbufb vbuf 0
xbuf cp cn ap an vbuf vdd 0 bomvar_output
xfinal ap an outp outn f4 f3 f2 f1 f0 vddd 0 bomvar_output_fine
ivb vbias 0 dc {ivb}
vcp cp 0 dc {vcp_dc} ac 1
vcn cn 0 dc {vcn_dc} ac 0
rl outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
.control
set wr_singlescale
set wr_vecnames
op
echo "model_ibuf $&i(vibuf)"
* each fine setting, fine 0 first: 1 V at cp alone, then at cn alone, into buffer_p_fJ.txt
* and buffer_n_fJ.txt
foreach j 0 1 2 3 4 5
  if $j gt 0
    alterparam fine = $j
    reset
  end
  alter @vcp[acmag] = 1
  alter @vcn[acmag] = 0
  ac lin 1 24e9 24e9
  let icp = -i(vcp)
  let icn = -i(vcn)
  let vod = v(outp) - v(outn)
  let ve = v(xbuf.xbuffer.op_w) - v(xbuf.xbuffer.on_w)
  let ie = (i(l.xbuf.xbuffer.lon) - i(l.xbuf.xbuffer.lop)) / 2
  wrdata buffer_p_f{$j}.txt icp icn vod ve ie
  alter @vcp[acmag] = 0
  alter @vcn[acmag] = 1
  ac lin 1 24e9 24e9
  let icp = -i(vcp)
  let icn = -i(vcn)
  let vod = v(outp) - v(outn)
  let ve = v(xbuf.xbuffer.op_w) - v(xbuf.xbuffer.on_w)
  let ie = (i(l.xbuf.xbuffer.lon) - i(l.xbuf.xbuffer.lop)) / 2
  wrdata buffer_n_f{$j}.txt icp icn vod ve ie
end
.endc
.end
