Second review of the plan: cases that held
==========================================

The second review read the plan and the specification; nothing was simulated for it. Each case
below held for the plan. For each: the case in short, what was done, and its status today. The
first review's findings (DR1 to DR11) are in the project's review table, docs/review.md.

Case 1: a binary band search can settle on a band that misses the target when a band spans 1.25 steps
-----------------------------------------------------------------------------------------------------

What was done: the rule goes into the band search's description: after the binary search, count the two bands either side of the target at VPRE and keep the one with the smaller error; the logic bench sweeps the target across a whole band step

Status: not built yet (logic); listed in signoff/pending

Case 2: after a long reference loss the ring stops and the ring-clocked logic can never restart it
--------------------------------------------------------------------------------------------------

What was done: the rule goes into the logic's description: a REF-domain watchdog of ring-clock activity clears the ring-domain latches asynchronously and goes to Reset

Status: not built yet (logic); listed in signoff/pending

Case 3: no bench covers slow silicon when cold
----------------------------------------------

What was done: a supplementary corner ss_cold (ss, 1.71 V, −40 °C, high R and C) in signoff/unaring.toml: every row is held there too, so the loop bench runs there now, and the vco, divider, gate and pump benches will when they are built. Block runs on scratch decks at ss_cold: the ring with its restorer holds 1.0 GHz in band 0 at VREG = 0.974 V and toggles at the 0.8 V floor in every band; the divider counts every ratio up to 2.57 GHz (the ring's ceiling there is 1.48 GHz); the gate's narrowest pulse at 1 GHz, 50 % duty, is 491 ps; the regulator tracks within 6 mV up to 1 mA of load but not above VCTRL = 1.02 V at 3 mA (the ring takes 0.39 mA at 1 GHz there), with 50.8° of margin at 0.8 V

Status: corner added; the loop bench locks there (5.5 ppm over the last microsecond, Kvco 3.47 GHz/V, loop bench at ss_cold, make test of 1fb1d73); the block benches there are a later issue

Case 4: no transistor bench powers up the bias or the preset
------------------------------------------------------------

What was done: start-up runs of bias and regulator on scratch decks (VDD ramped from 0 in 1 µs and in 100 µs at tt, ss, ff and ff_hot; then PRE stepped with VCTRL on 100 pF): the bias started every time, both currents within 20 % 0.19 to 0.28 µs after VDD reaches 1.71 V (1 µs ramp), VPRE within 1 mV in 0.21 to 0.32 µs, VCTRL preset to within 10 mV of VPRE in 0.40 to 0.52 µs from 0 V

Status: the project's start-up bench at every corner, and the Settle count it feeds to the model, are not built yet (listed in signoff/pending)
