* ------------------------------------------------------------------------------
* bomvar: the output: the line from the core, the buffer and its step-up's series spirals
* ------------------------------------------------------------------------------
* The buffer cell (its followers, sinks and DC blocks) with the step-up's lumped series spirals
* after the DC blocks' far plates, for the top level (which puts the fine stage and the output
* coil after it) and the benches that load the core with the output alone. outp and outn are
* the spirals' far ends: the fine stage's inputs, whose capacitance is the step-up's shunt C.
* The drawn buffer with its lines' R and L (layout/bomvar_buffer_wiring.spice,
* generated); needs spice/passives.spice and the buffer's netlist. cwcp and cwcn: the lines
* from the core's collector-line ports to the buffer's inputs, not drawn yet (an estimate, 10 fF
* a side, until the whole macro is drawn).
.include ../layout/bomvar_buffer_wiring.spice
.subckt bomvar_output cp cn outp outn vbuf vdd gnd
cwcp cp gnd 10f
cwcn cn gnd 10f
xbuffer cp cn op on vbuf vdd gnd bomvar_buffer_wired
xstepup op on outp outn gnd bomvar_stepup
.ends bomvar_output

* The output after the step-up, for the top level, the model bench's buffer block and the fine
* bench: the fine stage (bomvar_fine, its netlist from xschem) and the output coil
* (spice/passives.spice). The fine stage is drawn (layout/bomvar_fine.py, signoff/fine.toml),
* but its extraction, about 30 fF a side more, is not taken here until the output network is
* redesigned for it (design failures, 74): its lines an estimate of 5 fF a side at its input
* (from the step-up's spirals) and at its output (to the coil's).
.subckt bomvar_output_fine ap an outp outn fine_en[4] fine_en[3] fine_en[2] fine_en[1]
+ fine_en[0] vddd gnd
xfine ap an fp fn fine_en[4] fine_en[3] fine_en[2] fine_en[1] fine_en[0] vddd gnd bomvar_fine
xcoil fp fn outp outn gnd bomvar_outcoil
cwap ap gnd 5f
cwan an gnd 5f
cwfp fp gnd 5f
cwfn fn gnd 5f
.ends bomvar_output_fine
