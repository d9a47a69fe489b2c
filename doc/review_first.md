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

The four cases of the second review of the plan, each with what was done and its status, are in
doc/design_review.rst, as that review asked.
