* ------------------------------------------------------------------------------
* bomvar: the macro's top level
* ------------------------------------------------------------------------------
* The leaf cells (xschem, netlisted into build/netlist), the drawn core's lines and the
* passives, wired. Ports as below. Bit i of sig_en, dump_en, sb and db is segment i:
* bit 0 = 8 units, bit 1 = 6, bit 2 = 4, bit 3 = 3, bit 4 = 2. fine_en[k] = 1 for fine > k
* (the fine stage's thermometer code, bomvar design, 3). The output: the buffer and its
* step-up (bomvar_output), the fine stage, the output coil.
.include passives.spice
.include bomvar_output.spice
.include ../layout/bomvar_wiring.spice

.subckt bomvar rfin outp outn vdd vddd gnd iref
+ sig_en[4] sig_en[3] sig_en[2] sig_en[1] sig_en[0]
+ dump_en[4] dump_en[3] dump_en[2] dump_en[1] dump_en[0]
+ fine_en[4] fine_en[3] fine_en[2] fine_en[1] fine_en[0]
xbalun rfin inp inn vbias gnd bomvar_balun
xle ep en gnd bomvar_le
xload cp cn vdd gnd bomvar_load
xcore inp inn ep en cp cn vdd sb[4] sb[3] sb[2] sb[1] sb[0] db[4] db[3] db[2] db[1] db[0]
+ vb_on vb_off gnd bomvar_core_wired
xswitch sig_en[4] sig_en[3] sig_en[2] sig_en[1] sig_en[0]
+ dump_en[4] dump_en[3] dump_en[2] dump_en[1] dump_en[0]
+ sb[4] sb[3] sb[2] sb[1] sb[0] db[4] db[3] db[2] db[1] db[0]
+ vb_on vb_off vdd vddd gnd bomvar_switch
xbias iref vbias vb_on vb_off vbuf vdd gnd bomvar_bias
* the bias rails' lines from the drawn bias cell to the balun's tap, the switch cell and the
* buffer, not drawn yet: an estimate until the whole macro is drawn (the cell's own wiring is
* in its extraction)
cwvb vbias gnd 20f
cwon vb_on gnd 20f
cwof vb_off gnd 20f
cwbf vbuf gnd 10f
* the base nets' lines from the drawn switch cell to their columns in the core, not drawn yet:
* an estimate of 15 fF each until the whole macro is drawn
cwsb4 sb[4] gnd 15f
cwsb3 sb[3] gnd 15f
cwsb2 sb[2] gnd 15f
cwsb1 sb[1] gnd 15f
cwsb0 sb[0] gnd 15f
cwdb4 db[4] gnd 15f
cwdb3 db[3] gnd 15f
cwdb2 db[2] gnd 15f
cwdb1 db[1] gnd 15f
cwdb0 db[0] gnd 15f
xoutput cp cn ap an vbuf vdd gnd bomvar_output
xfinal ap an outp outn fine_en[4] fine_en[3] fine_en[2] fine_en[1] fine_en[0] vddd gnd
+ bomvar_output_fine
.ends bomvar
