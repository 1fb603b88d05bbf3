* ------------------------------------------------------------------------------
* bomvar: the core's gain at 24 GHz for gain codes 0 to 5, loaded as in the macro
* ------------------------------------------------------------------------------
* The core between an ideal differential drive at inp/inn (on the bias cell's vbias) and its
* own load network and buffer, with the emitter inductors. Each base net sits at vb_on or
* vb_off as code {code} sets it: an ideal selector in place of the switch cell, so this row
* judges the core alone. av is v(cp - cn) / v(inp - inn): the core's transadmittance times
* the impedance it drives (load network, buffer, and its own output capacitance); gm is
* (i(cp) - i(cn)) / v(inp - inn), the currents into the core's collector ports. The row is
* av_phase_spread_deg, the largest less the smallest phase of av over the codes, each taken
* against code 0's within -180 to 180 deg.
.include ../spice/passives.spice
.include ../spice/bomvar_output.spice
.include ../spice/codes.spice
.include ../build/netlist/bomvar_bias.spice
.include ../build/netlist/bomvar_buffer.spice
.param code = 0
* the code table (spice/codes.spice) holds the fine stage's map too, which wants fine defined
.param fine = 0
.param vdd = 1.5 iref = 180u
.func bit(m, i) {floor(m / 2**i) - 2 * floor(m / 2**(i + 1))}
vdd vdd 0 {vdd}
iref vdd irefp {iref}
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
vinp inp vbias dc 0 ac 0.5
vinn inn vbias dc 0 ac 0.5 180
xle ep en 0 bomvar_le
xcore inp inn ep en cpc cnc vdd sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0 vb_on vb_off 0 bomvar_core
* current probes: i(vpp) is the current into the core's cp
vpp cp cpc 0
vpn cn cnc 0
xload cp cn vdd 0 bomvar_load
xbuf cp cn outp outn vbuf vdd 0 bomvar_output
rout outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
* base nets: the signal base on vb_on when the segment's sig_en bit is set, else on vb_off;
* the dump base the other way round (1 ohm on, 1 Gohm off)
rs0on sb0 vb_on {bit(sig_mask, 0) ? 1 : 1e9}
rs0off sb0 vb_off {bit(sig_mask, 0) ? 1e9 : 1}
rd0on db0 vb_on {bit(dump_mask, 0) ? 1 : 1e9}
rd0off db0 vb_off {bit(dump_mask, 0) ? 1e9 : 1}
rs1on sb1 vb_on {bit(sig_mask, 1) ? 1 : 1e9}
rs1off sb1 vb_off {bit(sig_mask, 1) ? 1e9 : 1}
rd1on db1 vb_on {bit(dump_mask, 1) ? 1 : 1e9}
rd1off db1 vb_off {bit(dump_mask, 1) ? 1e9 : 1}
rs2on sb2 vb_on {bit(sig_mask, 2) ? 1 : 1e9}
rs2off sb2 vb_off {bit(sig_mask, 2) ? 1e9 : 1}
rd2on db2 vb_on {bit(dump_mask, 2) ? 1 : 1e9}
rd2off db2 vb_off {bit(dump_mask, 2) ? 1e9 : 1}
rs3on sb3 vb_on {bit(sig_mask, 3) ? 1 : 1e9}
rs3off sb3 vb_off {bit(sig_mask, 3) ? 1e9 : 1}
rd3on db3 vb_on {bit(dump_mask, 3) ? 1 : 1e9}
rd3off db3 vb_off {bit(dump_mask, 3) ? 1e9 : 1}
rs4on sb4 vb_on {bit(sig_mask, 4) ? 1 : 1e9}
rs4off sb4 vb_off {bit(sig_mask, 4) ? 1e9 : 1}
rd4on db4 vb_on {bit(dump_mask, 4) ? 1 : 1e9}
rd4off db4 vb_off {bit(dump_mask, 4) ? 1e9 : 1}
.control
foreach k 0 1 2 3 4 5
  alterparam code = $k
  reset
  ac lin 1 24e9 24e9
  let gm_ms = 1e3 * mag(i(vpp) - i(vpn))
  let av = v(cp, cn) / v(inp, inn)
  let av_db = db(av)
  let ph = 180 / pi * cph(av)
  echo "gm_ms_c$k = $&gm_ms"
  echo "av_db_c$k = $&av_db"
  echo "av_phase_deg_c$k = $&ph"
  * the phase against code 0's, taken back into -180 to 180: av lies near 180 deg at some
  * corners, where the codes' phases fall either side of the wrap
  if $k = 0
    set ph0 = "$&ph"
    set phmin = 0
    set phmax = 0
  end
  let dph = ph - $ph0
  if dph gt 180
    let dph = dph - 360
  end
  if dph lt -180
    let dph = dph + 360
  end
  if dph lt $phmin
    set phmin = "$&dph"
  end
  if dph gt $phmax
    set phmax = "$&dph"
  end
end
let av_phase_spread_deg = ($phmax) - ($phmin)
print av_phase_spread_deg
.endc
.end
