* ------------------------------------------------------------------------------
* bomvar: model bench, the whole macro's S-parameters for each of the 36 gain settings
* ------------------------------------------------------------------------------
* The macro as the codes bench simulates it (benches/macro.inc: spice/bomvar.spice, the
* extracted core and its lines, the feed), ports as there: port 1 rfin at 50 ohm, port 2 a
* floating 100 ohm port between outp and outn. Each setting (code K, fine J) at 23, 24 and
* 25 GHz into word_cK_fJ.txt: the model's comparison takes S21 at 24 GHz, and the gain word's
* rows (python/reduce.py word) the whole file, so that one run of the 36 settings serves
* both. The settings are set by alter on the enables' sources, their values from the
* sequencer's table (spice/codes.spice), so the netlist is not re-expanded between them.
* model.py prepends the corner's header and the cells, and replaces $ROOT.
.param code = 0
.include $ROOT/benches/macro.inc
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout outp outn dc 0 ac 0 portnum 2 z0 100
* DC references for the floating port: 1 Mohm leaves the output common mode open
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
  foreach j 0 1 2 3 4 5
    let fm = fine_mask_f{$j}
    foreach i 0 1 2 3 4
      let ef = vh * (floor(fm / 2^$i) - 2 * floor(fm / 2^($i + 1)))
      alter @vf{$i}[dc] = $&ef
    end
    sp lin 3 23e9 25e9
    wrdata word_c{$k}_f{$j}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
end
.endc
.end
