#!/usr/bin/env python3
"""Phase noise by source at the output, closed loop, from a model bench run's saved arrays.

    python3 model/plot_phase_noise.py RUN_FOLDER/noise.npz doc/plots/phase_noise_tt.png RUN_NAME

RUN_FOLDER is the model bench's run folder at one corner (signoff sim signoff/unaring.toml model
--corner tt --out DIR leaves it in DIR/spec/model/tt). Each curve is L(f) = (2 pi f0)^2 S_x(f) / 2 of
one source (model/noise.py); the legend gives each source's rms jitter over 10 kHz to 25 MHz. The
title names the run as RUN_NAME gives it, by its commit ("CI check of 1a2b3c4").
"""

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = ["ring_white", "ring_flicker", "regulator_bias", "filter_resistor", "pump", "reference",
           "divider_pfd", "gate_buffer"]
LABELS = {"ring_white": "ring, white (ISF, .noise)", "ring_flicker": "ring, flicker (ISF, .noise)",
          "regulator_bias": "regulator and bias", "filter_resistor": "filter resistor", "pump": "pump",
          "reference": "reference (-150 dBc/Hz)", "divider_pfd": "divider and PFD (estimate)",
          "gate_buffer": "restorer, gate, buffer (estimate)"}


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    data = np.load(sys.argv[1])
    f, f0 = data["f"], float(data["f0"])
    to_dbc = lambda s_x: 10 * np.log10((2 * math.pi * f0) ** 2 * s_x / 2)
    rms = lambda s_x: math.sqrt(float(np.trapezoid(s_x, f))) * 1e12
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    total = sum(data[name] for name in SOURCES)
    for name in SOURCES:
        ax.semilogx(f, to_dbc(data[name]), lw=1.2, label=f"{LABELS[name]}: {rms(data[name]):.2f} ps")
    ax.semilogx(f, to_dbc(total), "k", lw=2, label=f"total: {rms(total):.2f} ps rms")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at %.2f GHz (dBc/Hz)" % (f0 / 1e9))
    ax.set_title(f"unaring phase noise by source at {data['corner']}, N = 20, closed loop\n"
                 f"(model bench, {sys.argv[3]})", fontsize=9)
    ax.set_ylim(-160, -80)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
