# unaring: design failures met, with their cause and fix

A few lines each: symptom, cause, fix. The block and the run where it was met come first.

## reg (regulator) and bias, first cut
- Regulator phase margin 0 to 20°. Cause: with 50 pF of decap and a 160 µm pass device, the pass
  gate's pole sat near the loop's unity gain while the pass device's gm spans 15:1 over the ring's
  load. Fix: a series R–C (about 450 Ω, 16 pF MIM) on the pass gate, a smaller decap (15 pF), and a
  fixed 0.5 mA bleed on VREG so the pass current never falls below it.
- VREG − VCTRL up to −35 mV. Cause: the OTA's gain was about 20, and its mirror's zero-input output
  sat far from the pass gate's operating range. Fix: L = 1 µm input pair and an lvt mirror sized to
  centre that output.
- +12.7 mV at ff_hot with a light load. Cause: the lvt mirror output device (24/1) left saturation
  with its gate at 1.46 V. Fix: 28/0.7.
- OTA tail 105 µA instead of about 340 µA. Cause: the standard-Vt PMOS diodes of the clamp's
  steering pair (VSG 1.1 V) pushed the steering device out of saturation. Fix: lvt diodes.
- The clamp's pair added +11 mV inside the window. Cause: a soft handover between VCTRL and the
  clamp reference. Fix: 17.5 µA offset currents and a wide weak-inversion steering pair, so the
  losing side carries nothing well before the crossover.
- The preset took 2.1 µs. Cause: a weak switch (about 5 kΩ at 1 V) with the follower sensing ahead
  of it. Fix: feedback taken from VCTRL itself, and wider switches (now 0.15 to 0.52 µs).
- 4.3 µA onto VCTRL at ff_hot with VCTRL at VDD. Cause: an lvt PMOS in the VCTRL-side preset
  switch. Fix: standard-Vt devices (160 nA there; about 1 pA inside the window).
- Preset follower offset 8 mV at ff_hot. Cause: a short, narrow pair. Fix: L = 1, W = 40 (2.9 mV).
- Bias first gave 2.8 µA (PMOS VSG 1.5 V) and the regulator's IB pin sat at only 0.42 V. Cause:
  undersized beta multiplier and IB diode. Fix: resized both (9.8 µA at tt, IB pin 0.66 V).
- An apparent 4 % drift between two equal bias outputs in a transient. Cause: a measuring voltage
  source's current carries capacitor ringing under trap integration. Fix: measure device currents.
