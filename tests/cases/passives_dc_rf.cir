* ------------------------------------------------------------------------------
* bomvar: passives_dc_rf bench: the spiral models of spice/passives.spice at DC and at 24 GHz
* ------------------------------------------------------------------------------
* DC: each spiral model must show only its spiral's own DC resistance (Le 0.3 ohm, load
* 0.5 ohm), never its Q resistor. 24 GHz: the model's admittance, printed as real and
* imaginary parts, from which the test takes off the spiral's own capacitance (c_le, c_load as
* printed here from the model's parameters) and checks Q = Im Z / Re Z = 10 for the rest.
* Only the spiral models are instantiated: they hold no kit device.
.include ../../spice/passives.spice
xle ep en 0 bomvar_le
ven en 0 0
vle ep 0 dc 1 ac 1
xld cp cn 0 0 bomvar_load_spiral
vld cp 0 dc 1 ac 1
vcn cn 0 0
.control
op
let r_le = 1 / abs(i(vle))
let r_load = 1 / abs(i(vld))
print r_le r_load
ac lin 1 24e9 24e9
let y_le = -i(vle)
let y_ld = -i(vld)
let g_le = real(y_le)
let b_le = imag(y_le)
let g_load = real(y_ld)
let b_load = imag(y_ld)
print g_le b_le g_load b_load
.endc
.end
