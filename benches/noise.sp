* ------------------------------------------------------------------------------
* bomvar: noise bench: noise figure at 24 GHz, code 0 (maximum gain), from .noise
* ------------------------------------------------------------------------------
* The 50 ohm source and the 100 ohm differential load are noiseless (noisy=0), so the input
* noise that .noise refers to the source is the macro's own; python/reduce.py noise adds the
* source's 4 k T0 R at T0 = 290 K: F = 1 + inoise^2 / (4 k T0 50). It runs again with every
* spiral's L and own C 10 % low and high (spiral_scale 0.9, 1.1) into noise_llo.txt, noise_lhi.txt.
.param code = 0
.include macro.inc
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload outp outn 100 noisy=0
rcmp outp 0 1meg noisy=0
rcmn outn 0 1meg noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vsrc lin 1 24e9 24e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
* the spirals' tolerance: every spiral's L and own C 10 % low, then 10 % high; each noise
* analysis leaves its own spectrum plot current
alterparam spiral_scale = 0.9
reset
noise v(outp, outn) vsrc lin 1 24e9 24e9
wrdata noise_llo.txt inoise_spectrum onoise_spectrum
alterparam spiral_scale = 1.1
reset
noise v(outp, outn) vsrc lin 1 24e9 24e9
wrdata noise_lhi.txt inoise_spectrum onoise_spectrum
.endc
.end
