* ------------------------------------------------------------------------------
* bomvar: test case: the six-code amplifier as the steps bench sees it
* ------------------------------------------------------------------------------
* amp_codes.cir's amplifier as the steps bench sees it: .ac at 24 GHz only,
* 50 ohm source, 100 ohm differential load, vd = v(op) - v(on) per code.
* gm_k = 0.1 S x 10^(-3k/20): step1..step5 = 3 dB exactly (the load and the
* source divider are the same at every code and cancel in the ratio).
vin src 0 dc 0 ac 1
rs src in 50
rin in 0 60
g1 on op in 0 0.1
rl op on 100
rt op on 100
cout op on 20f
rg on 0 1e12
.control
set wr_singlescale
set wr_vecnames
ac lin 1 24g 24g
let vd = v(op) - v(on)
wrdata steps_c0.txt vd
alter g1 gain=0.0707945784
ac lin 1 24g 24g
let vd = v(op) - v(on)
wrdata steps_c1.txt vd
alter g1 gain=0.0501187234
ac lin 1 24g 24g
let vd = v(op) - v(on)
wrdata steps_c2.txt vd
alter g1 gain=0.0354813389
ac lin 1 24g 24g
let vd = v(op) - v(on)
wrdata steps_c3.txt vd
alter g1 gain=0.0251188643
ac lin 1 24g 24g
let vd = v(op) - v(on)
wrdata steps_c4.txt vd
alter g1 gain=0.0177827941
ac lin 1 24g 24g
let vd = v(op) - v(on)
wrdata steps_c5.txt vd
.endc
.end
