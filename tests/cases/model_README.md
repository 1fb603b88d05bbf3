# bomvar: test cases of the model's fit (python/bomvar_rf/model_fit.py, benches/model/)

All written by this project, in ngspice's wrdata layout or as SPICE text; the
answers are worked out below and checked by tests/test_model_fit.py.

| file | what | answer |
|---|---|---|
| model_front_c0.txt | block run 1 of one code: v(cp) = 3 + 4j, v(cn) = -3 - 4j, vd_in = 0.3 + 0.4j at 24 GHz | with model_buffer_*: S21 = sqrt(2) (a_p v_cp + a_n v_cn) = sqrt(2) (0.6 - 0.1j)(6 + 8j) = sqrt(2) (4.4 + 4.2j), 18.69 dB at 43.67 deg; r1 = 0.5 |
| model_front_garbled.txt | the same with v(cp)'s imaginary part written 4.00000.0000e+00 | refused, naming the file |
| model_front_23ghz.txt | the same at 23 GHz only | refused: no row at 24 GHz |
| model_buffer_p.txt, model_buffer_n.txt | block run 2: a_p = 0.6 - 0.1j, a_n = -a_p; y11 = y22 = -2e-4 + 3e-3j, y21 = y12 = -1e-4 - 4e-4j | a2 = 0.6083; per side to ground -3e-4 S and 2.6e-3 / w0 F; cp to cn 1e-4 S and 4e-4 / w0 F |
| model_buffer_two_blocks.spice | a buffer with its two MIM DC blocks at outp and outn, and one more MIM elsewhere | both DC blocks shorted, the third MIM kept |
| model_card_known.inc | a model card: S21 20, 17 ... 5 dB, phases 30, -150, 90, 0, 179, -45 deg; a linear input pair, a buffer clip of 0.1 V (pw2 = 20) | the compiled model's S21 per code is the card's; its P1dB is the describing function's, worked out in tests/test_model_va.py |
| model_buffer_one_block.spice | the same with one DC block left out | refused: 1 output DC block found, expected 2 |
| model_load_p.txt, model_load_n.txt | block run 2's load at the buffer cell's outputs: ve = 0.5 and -0.5, ie = 6e-3 + 1e-3j and its negative, for 1 V at cp, then at cn | for 1 V of v(cp,cn): ve = 0.5, ie = 6e-3 + 1e-3j, z = 0.5 / (6e-3 + 1e-3j) = 81.081 - 13.514j ohm, r = 81.081 ohm, y_t = 6e-3 + 1e-3j |
| model_load_reversed_n.txt | the n file with ie's sign reversed: the current cancels | refused: no differential current into the load |
