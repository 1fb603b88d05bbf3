* ------------------------------------------------------------------------------
* bomvar: the output: the line from the core, the buffer and its step-up's series spirals
* ------------------------------------------------------------------------------
* The buffer cell (its followers, sinks and DC blocks) with the step-up's lumped series spirals
* after the DC blocks' far plates, for the top level (which puts the fine stage and the output
* coil after it) and the benches that load the core with the output alone. outp and outn are
* the spirals' far ends: the fine stage's inputs, whose capacitance is the step-up's shunt C. The drawn buffer with its lines' R and L (layout/bomvar_buffer_wiring.spice,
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
