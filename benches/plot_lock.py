#!/usr/bin/env python3
"""Draws the lock transient of one run of the whole transistor loop (`make loop`, benches/loop.py):
VCTRL and VREG, CLK_OUT's frequency (mean over each 20 cycles) and the phase error between REF's and
FB's rising edges (carried across REF periods past half a period), against time.

usage: plot_lock.py RUN_FOLDER PNG [TITLE]
RUN_FOLDER is that run's $SIGNOFF_DIR (it holds loop.raw). The title should name the run.
"""

import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

folder, png = Path(sys.argv[1]), Path(sys.argv[2])
title = sys.argv[3] if len(sys.argv) > 3 else "unaring whole transistor loop"
wave = rawfile.read(folder / "loop.raw")
time, vdd = wave["time"], float(np.max(wave["v(ref)"]))
rises = rawfile.crossings(time, wave["v(clk_out)"], vdd / 2)
edges = rises[::20]
freq = 20 / np.diff(edges)
ref = rawfile.crossings(time, wave["v(ref)"], vdd / 2)
fb = rawfile.crossings(time, wave["v(fb)"], vdd / 2)
pairs = [(t, fb[np.argmin(np.abs(fb - t))] - t) for t in ref if fb.size and np.min(np.abs(fb - t)) <= 10e-9]
err = np.array(pairs).reshape(-1, 2)
# the pairing takes the nearest FB edge, so an error past half a REF period reads a period off: carry
# it on from the edge before (the PFD's own range is a whole period either side)
for k in range(1, len(err)):
    err[k, 1] -= round((err[k, 1] - err[k - 1, 1]) * 50e6) / 50e6

figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
top.plot(time * 1e6, wave["v(vctrl)"], lw=0.8, label="VCTRL")
top.plot(time * 1e6, wave["v(vreg)"], lw=0.8, label="VREG")
top.set_ylabel("V")
top.legend(loc="best", fontsize=8)
top.set_title(textwrap.fill(title, 80), fontsize=9)
middle.plot(edges[1:] * 1e6, freq / 1e9, lw=0.8)
middle.axhline(1.0, color="grey", lw=0.5)
middle.set_ylabel("CLK_OUT (GHz,\n20-cycle mean)")
bottom.plot(err[:, 0] * 1e6, err[:, 1] * 1e9, ".-", lw=0.6, ms=2)
bottom.axhline(0.0, color="grey", lw=0.5)
bottom.set_ylabel("FB - REF (ns)")
bottom.set_xlabel("time (us)")
figure.tight_layout()
figure.savefig(png, dpi=80)
print(f"wrote {png}")
