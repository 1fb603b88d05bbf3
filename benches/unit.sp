bomvar unit: one slice's output-node capacitance, on minus off (review R1)
* Im(Y22) / omega at the P collector line at 24 GHz, with the slice on (sb at vb_on, db at
* vb_off) and dumped (the reverse), compensation junction included: dc_unit_ff is what a
* slice moves the output node's capacitance by when it is switched. The other 27 slices of
* the side hold the shared node xp: as seen from it, about 12 ohm at 24 GHz (rest_ac), open
* at DC. The input unit is biased by a reference unit at the bias cell's 180 uA.
.include ../build/netlist/bomvar_slice.spice
.param vdd = 1.5
.param vbon = {vdd - 0.034} vboff = {vdd - 0.31} on = 1
vdd vdd 0 {vdd}
vcp cp 0 dc {vdd} ac 1
vcn cn 0 dc {vdd}
vsb sb 0 {on ? vbon : vboff}
vdb db 0 {on ? vboff : vbon}
iref vdd ref 180u
xqref ref ref 0 0 npn13G2 Nx=1
rbias ref inb 1k
cbias inb 0 10p
xslice inb inb 0 0 xp xn cp cn vdd sb db 0 bomvar_slice
* the rest of each side's shared node: 27 x (R_u + 1/gm) in parallel, AC only
rrestp xp xpa 12
crestp xpa 0 10p
rrestn xn xna 12
crestn xna 0 10p
.control
ac lin 1 24e9 24e9
let c_on = imag(-i(vcp)) / (2 * pi * 24e9)
alterparam on = 0
reset
ac lin 1 24e9 24e9
let c_off = imag(-i(vcp)) / (2 * pi * 24e9)
let dc_unit_ff = 1e15 * (ac1.c_on - c_off)
let c_on_ff = 1e15 * ac1.c_on
print dc_unit_ff c_on_ff
.endc
.end
