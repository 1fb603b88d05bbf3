* ------------------------------------------------------------------------------
* bomvar: stability bench: K and mu from 0.1 to 100 GHz, differential and common mode, three output terminations
* ------------------------------------------------------------------------------
* The input pair has no tail, so its common-mode gain is about the differential one,
* and the floating 100 ohm port leaves the output common mode open. K and mu are taken for
*   (a) rfin (50 ohm) to the differential output, 100 ohm floating port, with the output
*       common mode (cm) open, at 25 ohm and shorted;
*   (b) rfin to the output common mode: outp and outn as 50 ohm single-ended ports (the
*       buffer's MIMs block DC), converted to mixed mode; the common mode port is 25 ohm and
*       the differential mode is terminated in 100 ohm (the Sdd part of the same run is (a) at
*       25 ohm once more, a check of the conversion against the controlled-source termination).
* The cm termination loads the common mode only: four VCCS sense vcm = (v(outp) + v(outn)) / 2
* and sink gcm * vcm / 2 from each output, gcm * vcm in all, so the common mode sees 1 / gcm and
* the differential mode nothing. gcm = 0 (open: only the 1 Mohm DC references), 40 mS
* (25 ohm) and 1 kS (shorted).
* The two port sets are switched with series resistors (1 mohm in, 1 Gohm out): a switched-out
* port sees 1 Gohm, which loads nothing; its rows of S are not used.
* Ports: 1 rfin, 2 outp - outn floating (z0 100), 3 outp, 4 outn (z0 50 each). The port nodes
* are pt2..pt4: d0..d4 are macro.inc's dump enables.
* Each run writes stab_cK_TERM.txt (TERM = open, cm25, short: s_1_1 s_2_1 s_1_2 s_2_2) or
* stab_cK_se.txt (the 3 x 3 of ports 1, 3, 4). python/reduce.py stability gives
*   k_min  = min over f, code and case of K  = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|)
*   mu_min = min over f, code and case of mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
* with D = S11 S22 - S12 S21; unconditionally stable is K > 1 with |D| < 1, or mu > 1.
* 20 points a decade, 61 in all; codes 0 to 5; about 2 minutes a corner.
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
foreach k 0 1 2 3 4 5
  alterparam code = $k
  alterparam cfg = 0
  alterparam gcm = 0
  reset
  sp dec 20 0.1e9 100e9
  wrdata stab_c{$k}_open.txt s_1_1 s_2_1 s_1_2 s_2_2
  alterparam gcm = 40e-3
  reset
  sp dec 20 0.1e9 100e9
  wrdata stab_c{$k}_cm25.txt s_1_1 s_2_1 s_1_2 s_2_2
  alterparam gcm = 1e3
  reset
  sp dec 20 0.1e9 100e9
  wrdata stab_c{$k}_short.txt s_1_1 s_2_1 s_1_2 s_2_2
  alterparam cfg = 1
  alterparam gcm = 0
  reset
  sp dec 20 0.1e9 100e9
  wrdata stab_c{$k}_se.txt s_1_1 s_3_1 s_4_1 s_1_3 s_3_3 s_4_3 s_1_4 s_3_4 s_4_4
end
.endc
.end
