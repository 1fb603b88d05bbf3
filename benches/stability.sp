* ------------------------------------------------------------------------------
* bomvar: stability bench: K and mu from 0.1 to 100 GHz, differential and common mode, three output terminations
* ------------------------------------------------------------------------------
* The input pair has no tail, so its common-mode gain is about the differential one,
* and the floating 100 ohm port leaves the output common mode open. K and mu are taken for
*   (a) rfin (50 ohm) to the differential output, 100 ohm, with the output common mode (cm)
*       open, at 25 ohm and shorted (1 mohm);
*   (b) rfin to the output common mode (25 ohm), the differential mode in 100 ohm.
* One sp run a code gives all four: outp and outn as 50 ohm single-ended ports (ports 3 and 4;
* the buffer's MIMs block DC), converted below to mixed mode (rfin; differential, 100 ohm;
* common, 25 ohm) and the common-mode port then terminated in each load as a reflection
* gamma against 25 ohm (open 1, 25 ohm 0, 1 mohm (1e-3 - 25) / (1e-3 + 25)):
*   S'ij = Sij + Sic gamma Scj / (1 - gamma Scc),   i, j in {rfin, differential}
* (a linear network's own reduction: the same two-ports as terminating the circuit, without
* an operating point for each). At code 0 the floating 100 ohm port with the common mode at
* 25 ohm is also run as a circuit (four VCCS sense vcm = (v(outp) + v(outn)) / 2 and sink
* gcm * vcm / 2 from each output): python/reduce.py stability refuses the run unless its
* two-port equals the single-ended run's differential one (a check of the ports' wiring and
* of the conversion); at codes 1 to 5 the cm25 file holds the single-ended run's differential
* two-port itself. The two port sets are switched with series resistors (1 mohm in, 1 Gohm
* out): a switched-out port sees 1 Gohm, which loads nothing; its rows of S are not used.
* Ports: 1 rfin, 2 outp - outn floating (z0 100), 3 outp, 4 outn (z0 50 each). The port nodes
* are pt2..pt4: d0..d4 are macro.inc's dump enables. The codes are set by alter on the
* enables' sources (their values from the sequencer's table, spice/codes.spice): no
* re-expansion of the netlist between codes.
* Each code writes stab_cK_se.txt (the 3 x 3 of ports 1, 3, 4) and stab_cK_TERM.txt (TERM =
* open, cm25, short: s_1_1 s_2_1 s_1_2 s_2_2). python/reduce.py stability gives
*   k_min  = min over f, code and case of K  = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|)
*   mu_min = min over f, code and case of mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
* with D = S11 S22 - S12 S21; unconditionally stable is K > 1 with |D| < 1, or mu > 1.
* 20 points a decade, 61 in all; codes 0 to 5.
* Below 1 GHz the ports see the DC blocks (rfin 180 fF, outputs the MIMs) and |S11|, |S22| -> 1:
* mu -> 1 / |S22| = 1.001 to 1.002 at 0.1 GHz. That is the margin of a nearly lossless port, not
* of a near-oscillation; K there is large (S12 S21 tiny).
.param code = 0
.include macro.inc
.param cfg = 0 gcm = 0
.param rin = 1m rout = 1e9
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
* port 2: the floating differential port, in for cfg = 0
rsw2 outp pt2 {cfg == 0 ? rin : rout}
vout pt2 outn dc 0 ac 0 portnum 2 z0 100
* ports 3 and 4: single-ended 50 ohm, in for cfg = 1
rsw3 outp pt3 {cfg == 1 ? rin : rout}
vop pt3 0 dc 0 ac 0 portnum 3 z0 50
rsw4 outn pt4 {cfg == 1 ? rin : rout}
von pt4 0 dc 0 ac 0 portnum 4 z0 50
* DC references for the output nodes (behind the buffer's MIMs): 1 Mohm each
rcmp outp 0 1meg
rcmn outn 0 1meg
* common-mode termination: gcm / 4 from each output to each sense node, vcm / (2 / gcm) a side
gcpp outp 0 outp 0 {gcm / 4}
gcpn outp 0 outn 0 {gcm / 4}
gcnp outn 0 outp 0 {gcm / 4}
gcnn outn 0 outn 0 {gcm / 4}
.control
set wr_singlescale
set wr_vecnames
let vh = @vddd[dc]
* code 0, the floating port with the common mode at 25 ohm: the check of the conversion
alterparam cfg = 0
alterparam gcm = 40e-3
reset
sp dec 20 0.1e9 100e9
wrdata stab_c0_cm25.txt s_1_1 s_2_1 s_1_2 s_2_2
alterparam cfg = 1
alterparam gcm = 0
reset
foreach k 0 1 2 3 4 5
  let sm = sig_mask_c{$k}
  let dm = dump_mask_c{$k}
  foreach i 0 1 2 3 4
    let es = vh * (floor(sm / 2^$i) - 2 * floor(sm / 2^($i + 1)))
    let ed = vh * (floor(dm / 2^$i) - 2 * floor(dm / 2^($i + 1)))
    alter @vs{$i}[dc] = $&es
    alter @vd{$i}[dc] = $&ed
  end
  sp dec 20 0.1e9 100e9
  wrdata stab_c{$k}_se.txt s_1_1 s_3_1 s_4_1 s_1_3 s_3_3 s_4_3 s_1_4 s_3_4 s_4_4
  * mixed mode: 1 rfin, d = outp - outn (100 ohm), c = common (25 ohm)
  let rt2 = sqrt(2)
  let m11 = s_1_1
  let m1d = (s_1_3 - s_1_4) / rt2
  let md1 = (s_3_1 - s_4_1) / rt2
  let m1c = (s_1_3 + s_1_4) / rt2
  let mc1 = (s_3_1 + s_4_1) / rt2
  let mdd = (s_3_3 - s_3_4 - s_4_3 + s_4_4) / 2
  let mdc = (s_3_3 + s_3_4 - s_4_3 - s_4_4) / 2
  let mcd = (s_3_3 - s_3_4 + s_4_3 - s_4_4) / 2
  let mcc = (s_3_3 + s_3_4 + s_4_3 + s_4_4) / 2
  foreach t 0 1 2
    if $t eq 0
      set tname = open
      let gam = 1
    end
    if $t eq 1
      set tname = cm25
      let gam = 0
    end
    if $t eq 2
      set tname = short
      let gam = (1e-3 - 25) / (1e-3 + 25)
    end
    let den = 1 - gam * mcc
    let s_1_1 = m11 + m1c * gam * mc1 / den
    let s_2_1 = md1 + mdc * gam * mc1 / den
    let s_1_2 = m1d + m1c * gam * mcd / den
    let s_2_2 = mdd + mdc * gam * mcd / den
    * (at code 0 the cm25 file is the floating-port run's, written above)
    set keep = 1
    if $k eq 0
      if $t eq 1
        set keep = 0
      end
    end
    if $keep eq 1
      wrdata stab_c{$k}_{$tname}.txt s_1_1 s_2_1 s_1_2 s_2_2
    end
  end
end
.endc
.end
