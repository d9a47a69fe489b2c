# unaring: the project's review table

Each finding of the plan's design review (the design-review page of the shared plan, DR1 to DR11)
and each case of the second review of the plan, with the test or run that will show it fixed and
its status today. "Later issue" means the test belongs to a part not built yet; that part and its
rows stand in signoff/pending.

## First review (DR1 to DR11)

| id | failing case (short) | test or run that shows it fixed | status today |
|---|---|---|---|
| DR1 | reference stops while locked: the pump and the resistor kick move the ring before a REF-clocked sequencer can act | logic bench (reference removed at swept phases; cp_en and gate_en fall within T/4; refloss_flag), model hold_drift, gate bench | ports in place: cp's EN stops both pump sides at once, gate's CLOSED exists; the fast path, its logic bench and the model are a later issue |
| DR2 | the window 0.5 V to VDD − 0.4 V is not usable | loop bench prints the VCTRL it locked at and VREG − VCTRL; vco bench prints the window per band and corner | loop bench prints vctrl_v and vreg_minus_vctrl_mv; ring bands sized for 0.8 V to VDD − 0.6 V; the vco bench is a later issue |
| DR3 | a count-based lock detector resolves only 1/W | logic bench (lock flag against the model's phase error), model lock_time | later issue (logic, model) |
| DR4 | ideal drives hid the duty errors of ring, restorer, gate and buffer | loop bench duty_pct at CLK_OUT through the real ring, restorer, gate and buffer; gate and divider benches on the real front end | loop bench prints duty_pct; gate and divider benches are a later issue |
| DR5 | leakage onto VCTRL taken from the pump alone | pump bench: leakage of the whole VCTRL node at every corner (ff_hot worst); model hold_drift | later issue (pump bench); the regulator's preset path and the pump report their own off leakage at ff_hot (closing note) |
| DR6 | a band switch while the gate is still open | logic bench asserts drop gate_en, wait for CLOSED, then act; gate bench | gate's CLOSED port exists; its use is a later issue (logic) |
| DR7 | ratios 22 to 30 cannot lock at ss and the register allowed them | logic bench writes every refused ratio; Acquire timeout case | later issue (logic) |
| DR8 | a stalled or overdriven divider runs the loop away | divider bench divider_overspeed at every corner; VREG clamp in reg; FB watchdog in the logic | reg has its VREG clamp; the divider bench and the watchdog are a later issue |
| DR9 | loop dynamics: Kvco of a supply-tuned ring is high and spreads fc | loop bench prints Kvco, the pump code, fc and phase margin from the measured Kvco; model per band, ratio and corner; model_match | Icp from 40 uA in four IC steps; filter zero at fc/4.2 and pole at 5.8 fc from the measured Kvco at tt; loop bench prints fc_mhz and phase_margin_deg; the model is a later issue |
| DR10 | the loop bench was CI's critical path | loop bench starts at the ring step's band and VCTRL, simulates at most 10 us, no ISF or .noise, no planted fault on its rows; CI's wall time in each closing note | done in this issue (see the closing note for the time) |
| DR11 | 1.5 GHz divider target leaves too little for extraction | benches/divider_speed.sp on the schematic with wire loads at ss, against 1.8 GHz; later on the extracted front | divider_speed deck built; its ss figure is in the closing note |

## Second review (cases 1 to 4)

| case | failing case (short) | what was done | status today |
|---|---|---|---|
| 1 | a binary band search can settle on a band that misses the target when a band spans 1.25 steps | the rule goes into the band search's description: after the binary search, count the two bands either side of the target at VPRE and keep the one with the smaller error; the logic bench sweeps the target across a whole band step | not built yet (logic); listed in signoff/pending |
| 2 | after a long reference loss the ring stops and the ring-clocked logic can never restart it | the rule goes into the logic's description: a REF-domain watchdog of ring-clock activity clears the ring-domain latches asynchronously and goes to Reset | not built yet (logic); listed in signoff/pending |
| 3 | no bench covers slow silicon when cold | a supplementary corner ss_cold (ss, 1.71 V, −40 °C, high R and C) in signoff/unaring.toml: every row is held there too, so the loop bench runs there now, and the vco, divider, gate and pump benches will when they are built. Block runs on scratch decks at ss_cold: the ring with its restorer holds 1.0 GHz in band 0 at VREG = 0.974 V and toggles at the 0.8 V floor in every band; the divider counts every ratio up to 2.57 GHz (the ring's ceiling there is 1.48 GHz); the gate's narrowest pulse at 1 GHz, 50 % duty, is 491 ps; the regulator tracks within 6 mV up to 1 mA of load but not above VCTRL = 1.02 V at 3 mA (the ring takes 0.39 mA at 1 GHz there), with 50.8° of margin at 0.8 V | corner added; loop bench result at ss_cold in the closing note; the block benches there are a later issue |
| 4 | no transistor bench powers up the bias or the preset | start-up runs of bias and regulator on scratch decks (VDD ramped from 0 in 1 µs and in 100 µs at tt, ss, ff and ff_hot; then PRE stepped with VCTRL on 100 pF): the bias started every time, both currents within 20 % 0.19 to 0.28 µs after VDD reaches 1.71 V (1 µs ramp), VPRE within 1 mV in 0.21 to 0.32 µs, VCTRL preset to within 10 mV of VPRE in 0.40 to 0.52 µs from 0 V | the project's start-up bench at every corner, and the Settle count it feeds to the model, are not built yet (listed in signoff/pending) |
