passives_dc_rf: spice/passives.spice at DC and at 24 GHz (review R3)
* DC: each inductor model must show only its spiral's own DC resistance (Le 0.3 ohm, load
* 0.5 ohm), never its Q resistor. 24 GHz: Q = Im Z / Re Z of each inductor model is 10.
* The load's rl is set out of the way (1 Tohm) to see the inductor alone.
.include ../../spice/passives.spice
xle ep en 0 bomvar_le
ven en 0 0
vle ep 0 dc 1 ac 1
xld cp cn 0 0 bomvar_load rl=1e12
vld cp 0 dc 1 ac 1
vcn cn 0 0
.control
op
let r_le = 1 / abs(i(vle))
let r_load = 1 / abs(i(vld))
print r_le r_load
ac lin 1 24e9 24e9
let z_le = -1 / i(vle)
let z_ld = -1 / i(vld)
let q_le = imag(z_le) / real(z_le)
let q_load = imag(z_ld) / real(z_ld)
print q_le q_load
.endc
.end
