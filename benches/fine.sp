* ------------------------------------------------------------------------------
* bomvar: fine bench: the fine stage alone, its input reflection in each setting
* ------------------------------------------------------------------------------
* The fine stage, its lines' estimates and the output coil (bomvar_output_fine, the top
* level's), its enables from the sequencer's table (spice/codes.spice) at vddd, driven
* at the stage's inputs ap and an by a floating 100 ohm port (port 1, where the buffer's step-up
* sees it) and loaded at the pins by another (port 2); fine 0 to 5 at 23, 24 and 25 GHz, into
* fine_fJ.txt. fine_match is the largest |S11(fine J) - S11(fine 0)| over J and the three
* frequencies: the change the step-up's source sees between settings (the review of the later
* work, H2); fine_loss_db the stage's and coil's insertion loss at fine 0, 24 GHz;
* stage_step_min_db and stage_step_max_db the smallest and largest step from fine J to J+1 in
* |S21| at 24 GHz, the stage's own fine steps (the word's rows hold them in the whole macro).
.include ../spice/passives.spice
.include ../spice/bomvar_output.spice
.include ../spice/codes.spice
.param code = 0 vddd = 1.2 fine = 0
.func bit(m, i) {floor(m / 2**i) - 2 * floor(m / 2**(i + 1))}
vddd vddd 0 {vddd}
vf4 f4 0 {vddd * bit(fine_mask, 4)}
vf3 f3 0 {vddd * bit(fine_mask, 3)}
vf2 f2 0 {vddd * bit(fine_mask, 2)}
vf1 f1 0 {vddd * bit(fine_mask, 1)}
vf0 f0 0 {vddd * bit(fine_mask, 0)}
xfinal ap an outp outn f4 f3 f2 f1 f0 vddd 0 bomvar_output_fine
v1 ap an dc 0 ac 1 portnum 1 z0 100
v2 outp outn dc 0 ac 0 portnum 2 z0 100
* DC references for the floating ports
r1 ap 0 1meg
r2 an 0 1meg
r3 outp 0 1meg
r4 outn 0 1meg
.control
set wr_singlescale
set wr_vecnames
let match = 0
let g = vector(6)
foreach j 0 1 2 3 4 5
  alterparam fine = $j
  reset
  sp lin 3 23e9 25e9
  wrdata fine_f{$j}.txt s_1_1 s_2_1 s_1_2 s_2_2
  let g[$j] = db(s_2_1[1])
  let d = vecmax(abs(s_1_1 - sp1.s_1_1))
  if d gt const.match
    let const.match = d
  end
end
let fine_match = const.match
let fine_loss_db = -db(sp1.s_2_1[1])
echo "fine_match = $&fine_match"
echo "fine_loss_db = $&fine_loss_db"
let steps = g[0,4] - g[1,5]
let stage_step_min_db = vecmin(steps)
let stage_step_max_db = vecmax(steps)
echo "stage_step_min_db = $&stage_step_min_db"
echo "stage_step_max_db = $&stage_step_max_db"
.endc
.end
