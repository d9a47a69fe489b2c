#!/usr/bin/env python3
"""Draws the loop bench's step response (model/loopbench.py, step_response.txt in its run folder): FB's
shift after the 100 ps REF phase step at each FB edge, the transistor pair's (half the difference of
its +100 ps and -100 ps runs) and the model's (linear.py's sampled loop with that corner's fits),
against time after the step, and their difference in % of the step.

usage: plot_step.py RUN_FOLDER PNG TITLE
RUN_FOLDER is that run's $SIGNOFF_DIR; the title should name the run (bench, corner, commit).
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if len(sys.argv) != 4:
    print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
    sys.exit(2)
folder, png, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
table = np.loadtxt(folder / "step_response.txt", ndmin=2)
t_ns, transistor_ps, model_ps = table[:, 1] * 1e9, table[:, 2] * 1e12, table[:, 3] * 1e12
step_ps = 100.0

figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), gridspec_kw=dict(height_ratios=(3, 1)))
top.plot(t_ns, transistor_ps, "o-", ms=3, lw=0.8, label="transistors (half the +-100 ps pair's difference)")
top.plot(t_ns, model_ps, "s--", ms=3, lw=0.8, label="model (sampled loop, this corner's fits)")
top.axhline(step_ps, color="grey", lw=0.5)
top.set_ylabel("FB shift (ps)")
top.legend(loc="lower right", fontsize=8)
top.set_title(title, fontsize=10)
bottom.plot(t_ns, (model_ps - transistor_ps) / step_ps * 100, ".-", lw=0.8, ms=3)
bottom.axhline(0.0, color="grey", lw=0.5)
bottom.set_ylabel("model - transistors\n(% of the step)")
bottom.set_xlabel("time after the step (ns), at each FB edge")
figure.tight_layout()
figure.savefig(png, dpi=80)
print(f"wrote {png}")
