* ------------------------------------------------------------------------------
* bomvar: test case: a known noise figure from a series resistor
* ------------------------------------------------------------------------------
* Known noise figure: noiseless 50 ohm source, a noisy 25 ohm series resistor,
* a noiseless 100 ohm termination (noisy=0, as in the noise bench), at 290 K.
* Referred to the input, the 25 ohm adds 4 k T0 x 25 to the source's 4 k T0 x 50:
*   inoise^2 = 4 k T0 x 25 (the source itself is noiseless in the deck)
*   F = 1 + inoise^2/(4 k T0 x 50) = 1.5,  NF = 10 log10 1.5 = 1.760913 dB
*   inoise = sqrt(4 x 1.380649e-23 x 290 x 25) = 6.32762e-10 V/sqrt(Hz)
* With --rs 25 the same file reads F = 2, NF = 3.010300 dB.
.options temp=16.85 tnom=16.85
vin in 0 dc 0 ac 1
rs in a 50 noisy=0
rn a b 25
rl b 0 100 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(b) vin lin 1 24g 24g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
