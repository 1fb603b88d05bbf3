* ------------------------------------------------------------------------------
* bomvar: model bench, the compiled model's S21 at 24 GHz for each gain setting
* ------------------------------------------------------------------------------
* The model (model/bomvar.va, compiled by OpenVAF into bomvar.osdi in the run folder) with
* the parameters that the fit wrote into model_card.inc, on the codes bench's ports: port 1
* rfin at 50 ohm, port 2 a floating 100 ohm between outp and outn. The code and the fine
* setting are voltages; each setting into model_cK_fJ.txt, fine 0 also into model_cK.txt.
.include model_card.inc
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout outp outn dc 0 ac 0 portnum 2 z0 100
rcmp outp 0 1meg
rcmn outn 0 1meg
vcode code 0 dc 0
vfine fine 0 dc 0
nmodel rfin outp outn code fine bomvar_fit
.control
pre_osdi bomvar.osdi
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5
  alter vcode dc = $k
  foreach j 0 1 2 3 4 5
    alter vfine dc = $j
    sp lin 1 24e9 24e9
    wrdata model_c{$k}_f{$j}.txt s_1_1 s_2_1 s_1_2 s_2_2
    if $j eq 0
      wrdata model_c{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
    end
  end
end
.endc
.end
