#!/usr/bin/env python3
"""Draws the lock transient of one loop-bench run: VCTRL and the output frequency against time.

usage: plot_lock.py RUN_FOLDER PNG [TITLE]
RUN_FOLDER is a loop run's $SIGNOFF_DIR (it holds loop.raw); the frequency is CLK_OUT's, counted
over each 20 cycles.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

folder, png = Path(sys.argv[1]), Path(sys.argv[2])
title = sys.argv[3] if len(sys.argv) > 3 else "unaring loop lock"
wave = rawfile.read(folder / "loop.raw")
time, vdd = wave["time"], float(np.max(wave["v(ref)"]))
rises = rawfile.crossings(time, wave["v(clk_out)"], vdd / 2)
edges = rises[::20]
freq = 20 / np.diff(edges)

figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
top.plot(time * 1e6, wave["v(vctrl)"], lw=0.8, label="VCTRL")
top.plot(time * 1e6, wave["v(vreg)"], lw=0.8, label="VREG")
top.set_ylabel("V")
top.legend(loc="best", fontsize=8)
top.set_title(title, fontsize=10)
bottom.plot(edges[1:] * 1e6, freq / 1e9, lw=0.8)
bottom.axhline(1.0, color="grey", lw=0.5)
bottom.set_ylabel("CLK_OUT (GHz, 20-cycle mean)")
bottom.set_xlabel("time (us)")
figure.tight_layout()
figure.savefig(png, dpi=90)
print(f"wrote {png}")
