* ------------------------------------------------------------------------------
* bomvar: steps bench: differential output voltage at 24 GHz for each code, one mismatch sample a run
* ------------------------------------------------------------------------------
* signoff draws the sample (samples = 30 on the step rows). The six codes are set by alter on
* the enables' sources (their values from the sequencer's table, spice/codes.spice), not by
* alterparam and reset, which would re-expand the netlist each time (about a sixth of a
* sample's CPU); the devices, and so the sample, are the same for every code.
* python/reduce.py steps gives step1_db .. step5_db = 20 log10 |vd(k-1) / vd(k)|.
.param code = 0
* gminfactor 10 (ngspice's default) in place of the configuration's 3, in this bench alone: each
* operating point's gmin stepping in fewer, larger steps, 14 % less of a sample's CPU on the
* schematic cells, 7 % more on the drawn ones (design failures, 69, 73). All 150 samples
* converge with it, every figure within 2e-5 dB of the finer stepping's; the finer stepping
* stays where a sample was lost with the coarser (50).
.option gminfactor=10
.include macro.inc
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
.control
set wr_singlescale
set wr_vecnames
let vh = @vddd[dc]
foreach k 0 1 2 3 4 5
  let sm = sig_mask_c{$k}
  let dm = dump_mask_c{$k}
  foreach i 0 1 2 3 4
    let es = vh * (floor(sm / 2^$i) - 2 * floor(sm / 2^($i + 1)))
    let ed = vh * (floor(dm / 2^$i) - 2 * floor(dm / 2^($i + 1)))
    alter @vs{$i}[dc] = $&es
    alter @vd{$i}[dc] = $&ed
  end
  ac lin 1 24e9 24e9
  let vd = v(outp) - v(outn)
  wrdata steps_c{$k}.txt vd
end
.endc
.end
