# Design failures

Each failure met while building bomvar: what was seen, its cause, and the fix. Newest last.

## First cut (tt)

1. **Input match at -6.8 dB.** The first balun (primary 400 pH, secondary 400 pH, k 0.8)
   gave Z11 = 41 + j46 ohm at 24 GHz. Cause: the balun's leakage inductance in series with
   the input. Fix: a 120 fF series capacitor at rfin (also the DC block) and the balun retuned
   (primary 450 pH, secondary 350 pH, k 0.85): S11 -34 dB at code 0, tt.

2. **Full output-node compensation cost 13 dB of gain.** An emitter-base junction of Nx=4 per
   slice gives the 0.23 fF that cancels an on signal cascode's 0.21 fF (unit bench), but it
   adds 9 fF a slice, 250 fF a side, and moved the load's resonance far below 24 GHz: S21
   fell from 13.5 to 0.5 dB. Fix: Nx=2 (0.12 fF, half the shift) and the load retuned
   (185 pH, 300 ohm in parallel): phase spread 0.66 deg and S21 13.2 dB at tt. A near-resonant
   load makes the phase more sensitive to the code (omega R dC), so the residual was checked
   on the codes bench, not only on the unit bench.

3. **Operating point lost in mismatch runs: dummy slices.** With every pin of the dummy slices
   on gnd, 6 of 30 mismatch samples stopped with "timestep too small" and a singular matrix
   at a dummy device. Cause: an HBT at zero current stalls the model's self-heating node.
   Fix: the dummies left the schematic; they are drawn in the layout, where LVS drops
   shorted dummies.

4. **Operating point lost in mismatch runs: compensation junctions.** 3 of 30 samples still
   failed. Cause: the compensation device is a reverse-biased junction with no current, the
   same self-heating stall. Fix: the five-terminal npn13G2_5t with its thermal node on gnd
   (a junction that carries no current has no self-heating to model).

5. **One mismatch sample in 30 still failed its operating point** (tt, sample 13). Fix:
   `rshunt=1e12` in the simulator options (1 Tohm from every node to ground: far above every
   impedance in the macro, and its noise is negligible).

6. **Switch cell shorted vb_on to vb_off at each change.** The first cut drove each base net's
   two PMOS selectors from plain inverters, so both conducted during a change: 0.37 to 0.54 mA
   peak, about 1.7 pC a sig on/off pair against 0.5 pC of base-net charge (review R7's rail
   dip). Fix: a cross-coupled NAND pair per base net (break-before-make); the leakage is now
   about 0.015 pC.

## Benches and tools

7. **Power bench.** ngspice's control language cannot read `.param` values (`vdd`), and a
   B source cannot sense an inductor's current. Fix: the power is a B source on
   v(vdd) i(vdd) + v(vddd) i(vddd), averaged by `.meas`; the input-stage currents are `.meas`
   of the Le branch currents.

8. **Logic bench's last line.** `$finish` with no argument prints its own line after
   `failures = N`. Fix: `$finish(0)`.

9. **Switch bench.** In a `.control` block, `let a = b > 0.5` is read as output redirection.
   Fix: `gt`.

10. **A test of the reduction tools** checked a lone series resistor through its Z matrix,
    which does not exist for that network (it read 2.88 ohm). Fix: the Y matrix against 1/R.
