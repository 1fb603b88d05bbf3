* ------------------------------------------------------------------------------
* bomvar: test case: a buffer subcircuit with its two output DC blocks (fp to op, fn to on)
* and the step-up's shunt MIMs on outp and outn, which stay
* ------------------------------------------------------------------------------
* a buffer subcircuit with its two output DC blocks, for model.py's buffer_dc_subckt
.subckt bomvar_buffer cp cn outp outn op on vbuf vdd gnd
XRBP cp bp gnd rppd w=7.5e-6 l=0.5e-6 m=1 b=0
XQFP vdd bp fp gnd npn13G2 nx=2
XQKP fp vbuf gnd gnd npn13G2 nx=8
XCBP fp op cap_cmim w=26e-6 l=26e-6 m=1
XRBN cn bn gnd rppd w=7.5e-6 l=0.5e-6 m=1 b=0
XQFN vdd bn fn gnd npn13G2 nx=2
XQKN fn vbuf gnd gnd npn13G2 nx=8
XCBN fn on cap_cmim w=26e-6 l=26e-6 m=1
XCW cp gnd cap_cmim w=5e-6 l=5e-6 m=1
XCSP outp gnd cap_cmim w=7.3e-6 l=7.3e-6 m=1
XCSN outn gnd cap_cmim w=7.3e-6 l=7.3e-6 m=1
.ends
