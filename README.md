# unaring

unaring is a 0.8 to 1.0 GHz integer-N charge-pump PLL that clocks the SAR ADC of a SKY130
mixed-signal chip: 50 MHz reference, N = 16, 18 or 20, 2 MHz loop bandwidth, 1.8 V ± 5 %,
−40 to 125 °C. Its divider ports a published 28 nm FD-SOI DCVSL/C2MOS programmable divider to
bulk SKY130 (DCVSL divide-by-2, then three resettable 2/3 cells, the first DCVSL and the others
C2MOS, N = 2·(8 + n) from 16 to 30). Every block is a hand-written SPICE subcircuit of the kit's
devices under `blocks/`; this first cut has no layout, logic or loop model yet.

```
 REF 50 MHz ──► PFD ─UP/DN─► CP ──► VCTRL ──┬──► REG (5T OTA + PMOS pass, clamp) ──► VREG ──► RING (3 inverters, 8 bands)
  (kit flops)    ▲         (replica)  │ LPF  │        ▲ PRE/VPRE                                │ 0..VREG
                 │                    │      │        │                                         ▼
                 └── FB ◄── DIV: DCVSL ÷2 ─► 2/3 DCVSL ─► 2/3 C2MOS ─► 2/3 C2MOS ◄── CK/CKB ── LVL (to 1.8 V)
                                                                                                 │
                            BIAS (beta multiplier, start-up) ──► CP, REG, VPRE                  ▼
                                                           GATE (sync, latch, AND, buffer) ──► CLK_OUT (100 fF)
```

## Results

Figures from the project's own runs; each names its run. "make test of 1fb1d73" is one
`signoff run signoff/unaring.toml` (the CI command) on a clean clone of that commit; "swap k" is
one run of the loop bench at tt with LOOP_IDEAL set (see `make swaps`), at 2 µs. Limits are the
specification's.

| what | limit | figure | run |
|---|---|---|---|
| transistor loop at tt: CLK_OUT frequency error over the last µs | ≤ 100 ppm | 1.75 ppm | loop bench, tt, make test of 1fb1d73 |
| power at 1 GHz into 100 fF, tt | ≤ 16 mW | 4.77 mW | same run |
| duty at CLK_OUT, tt (real ring, restorer, gate and buffer) | — | 51.2 % | same run |
| VCTRL in lock, and VREG − VCTRL, tt | window 0.8 to 1.2 V, ≤ 10 mV | 1.005 V, −1.3 mV | same run |
| ring Kvco at 1 GHz, tt (band 3); pump code | — | 2.41 GHz/V; IC = 0 (40 µA) | same run, ring step |
| fc and phase margin at tt (linear loop: that Kvco, 40 µA, the filter's design values, the PFD's sampling delay; the regulator's pole left out) | fc 2 MHz ± 30 %, ≥ 55° | 1.93 MHz, 60.1° | same run |
| loop at ss / ff / ff_hot / ss_cold: frequency error | ≤ 100 ppm | 39.5 / 0.26 / 0.16 / 5.5 ppm | same run |
| power at ss / ff / ff_hot / ss_cold (not a row there) | — | 4.40 / 5.33 / 6.70 / 3.48 mW | same run |
| divider's highest input frequency counting all ratios, schematic with wire loads, ss | target 1.8 GHz | 2.08 GHz | `signoff sim signoff/unaring.toml divider_speed --corner ss` |
| swaps at tt (behavioural blocks: all; then lpf, gate, divider, lvl, ring, reg, cp, pfd swapped in, in that order) | ≤ 100 ppm | swap 0: 10.1; 1: 1.9; 2: 7.8; 4: 2.5; 6: 10.3; 8: 7.2 ppm | swap runs (3, 5 and 7 not run) |

![lock at tt](docs/plots/lock_tt.png)

The lock transient above is the tt run of make test of 1fb1d73 (`benches/plot_lock.py`).
That run ended in SIGNOFF OPEN: loop_lock_typical, loop_lock (every corner) and power are met;
everything not met or not built yet is listed, with its reason, in `signoff/pending`, which CI
prints. It took 3651 s on this 8-core machine, with other runs beside it.

## Commands

```
make loop    # the whole transistor loop at typical: its lock, power and duty
make test    # the whole sign-off (every bench at every corner), then signoff/pending
```

Both install what they need on a fresh machine (`make setup`: the Python packages in
requirements.txt). They need two tools that come with the machine: **signoff**, the project's
sign-off command, which runs every bench and judges the specification's rows, and ngspice. Only the
last line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means every failure is
listed in `signoff/pending`, and `SIGNOFF FAIL` or `ERROR` fails CI (`.ci/run` runs `make test`).

Other targets: `make swaps` (the loop closed on behavioural blocks, then one transistor block
more at a time, at tt), `make plots` (the lock transient of the last `make loop`, into
`docs/plots/lock_tt.png`).

## Where things are

| path | what |
|---|---|
| `blocks/` | one leaf block a file (bias, pfd, cp, lpf, reg, ring, lvl, div2, div23_dcvsl, div23_c2mos, gate) and the parents `divider` and `unaring_pll` |
| `benches/loop.py` | the loop bench: ring step (band, VCTRL of 1 GHz, Kvco, pump code, divider latency), then the closed loop |
| `benches/divider_speed.sp` | the divider's highest counting frequency (design review DR11) |
| `benches/ideal.spice` | behavioural stand-ins, used only by the swap runs |
| `signoff/` | the configuration (`unaring.toml`), the locked limits, and `pending` |
| `docs/` | failures met (`failures.md`), the review table of the first review (`review.md`), plots |
| `doc/design_review.rst` | the second review's cases and what was done |
