Design review cases
===================

Cases from the second reading of the plan that held for it. Each names the run or calculation that showed it and where the rule now stands.

Ladder resistance in the follower loop
--------------------------------------

The ladder drives INP through its output resistance R, about 10 kOhm at every code. At mid codes both input pairs conduct, and the gate capacitance of both INP devices goes to their tail nodes, which follow the feedback at INN. INP then lags the tails through R, which puts a pole near 1/(pi R C) in the follower loop, where C is the summed gate capacitance of the two INP devices. The loop bench drives INP from an ideal source, the stair bench is static and the step bench settles only at the end codes, so no planned bench sees this pole.

An operating point of 300 um2 input devices (W 100 um in 10 fingers, L 3 um, 10 uA) at tt, 27 C, run from tests/cases/input_capacitance.sp, gives Cgg of 0.60 pF for nfet_g5v0d10v5 and 0.43 pF for pfet_g5v0d10v5, of which Cgs is 0.50 pF and 0.35 pF. With C = 0.85 pF and R = 10 kOhm the pole lies near 37 MHz, inside the mid-supply unity-gain frequency of about 40 MHz, so an amplifier that only just meets 55 degrees with an ideal source loses tens of degrees behind the ladder.

The opamp is not built yet. The rule for it is that the loop bench is also run with the ladder's output resistance in series with INP and must hold 55 degrees at every corner and common-mode point, met by the choice of ladder R or a capacitor from INP to VSS. It stands as ``unbuilt:bench:loop_ladder`` in signoff/pending until that bench runs.

Threshold mismatch coefficient of one device
--------------------------------------------

The plan sizes the input pairs for a sigma of at most 1.5 mV in the difference of the two pairs' offsets, from 8.2 mV um for nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5. In the kit's model parameters these values are sw_mm_vth0, the sigma of one device's threshold, which the device subcircuit divides by sqrt(l w mult). The offset of a pair is the difference of two such thresholds and has sqrt(2) times the sigma, so the two values are 11.6 mV um and 17.0 mV um as coefficients of a pair's offset. A sizing that takes 8.2 and 12 as pair coefficients comes out sqrt(2) optimistic in sigma, which moves a 40-sample THD worst case by about 3 dB.

The pair benches of the tiles show it. Over 160 mismatch samples at tt, the stand-in pairs of 16 um2 a side give offset sigmas within 10 percent of the one-device convention (docs/pair-mismatch.md, tests/test_pair_mismatch.py). The sizing script is not built yet. Its rule is to take the kit's value as one device's sigma, and it stands as ``unbuilt:script:sizing`` in signoff/pending.
