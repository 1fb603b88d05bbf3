* ------------------------------------------------------------------------------
* bomvar: the bench's feed: supplies, the chip's reference, the enables of gain code {code}
* ------------------------------------------------------------------------------
* The enables are those of gain code {code}, as the sequencer's RTL gives them
* (spice/codes.spice); the deck that includes this sets .param code. The fine stage's enables
* are those of fine setting {fine} (0 unless the deck sets it), from the same table:
* fine_en[k] = 1 for fine > k (bomvar design, 3). The values below are
* defaults; signoff's corner values (vdd, vddd) come later and win.
* iref comes as on the chip: a kit sg13_hv_pmos mirror at vdd (1:1, 20u/2u, long for output
* resistance) fed by the bench's ideal current. Its own supply vddr (= vdd) keeps the mirror's
* diode branch, which is the chip's and not the macro's, out of i(vdd); viref senses the pin.
.include ../spice/codes.spice
.param vdd = 1.5 vddd = 1.2 iref = 180u fine = 0
.func bit(m, i) {floor(m / 2**i) - 2 * floor(m / 2**(i + 1))}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vddr vddr 0 {vdd}
iref ird 0 {iref}
xmr1 ird ird vddr vddr sg13_hv_pmos w=20u l=2u ng=4 m=1
xmr2 irefm ird vddr vddr sg13_hv_pmos w=20u l=2u ng=4 m=1
viref irefm irefp 0
vs4 s4 0 {vddd * bit(sig_mask, 4)}
vs3 s3 0 {vddd * bit(sig_mask, 3)}
vs2 s2 0 {vddd * bit(sig_mask, 2)}
vs1 s1 0 {vddd * bit(sig_mask, 1)}
vs0 s0 0 {vddd * bit(sig_mask, 0)}
vd4 d4 0 {vddd * bit(dump_mask, 4)}
vd3 d3 0 {vddd * bit(dump_mask, 3)}
vd2 d2 0 {vddd * bit(dump_mask, 2)}
vd1 d1 0 {vddd * bit(dump_mask, 1)}
vd0 d0 0 {vddd * bit(dump_mask, 0)}
vf4 f4 0 {vddd * bit(fine_mask, 4)}
vf3 f3 0 {vddd * bit(fine_mask, 3)}
vf2 f2 0 {vddd * bit(fine_mask, 2)}
vf1 f1 0 {vddd * bit(fine_mask, 1)}
vf0 f0 0 {vddd * bit(fine_mask, 0)}
