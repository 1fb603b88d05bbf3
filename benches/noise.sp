* ------------------------------------------------------------------------------
* bomvar: noise bench: noise figure at 24 GHz, code 0 (maximum gain), from .noise
* ------------------------------------------------------------------------------
* The 50 ohm source and the 100 ohm differential load are noiseless (noisy=0), so the input
* noise that .noise refers to the source is the macro's own; python/reduce.py noise adds the
* source's 4 k T0 R at T0 = 290 K: F = 1 + inoise^2 / (4 k T0 50).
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
.endc
.end
