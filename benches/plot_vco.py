#!/usr/bin/env python3
"""Tuning curves from vco bench runs: ring frequency at CK against VCTRL, every band, the window marked.

    python3 benches/plot_vco.py RUN_DIR OUT.png RUN_NAME

RUN_DIR is the folder of one run of the vco bench (signoff sim signoff/unaring.toml vco --corner C
--out OUT leaves it at OUT/spec/vco/C, signoff run at build/signoff/unaring/spec/vco/C); it reads the
vco_cases.csv that the bench wrote there. Filled markers are counted points (the restorer toggles and
VREG is within 10 mV of VCTRL, inside the window); hollow markers ran but are not counted. The title
names the bench, the corner and the run as RUN_NAME gives it, by its commit ("CI check of 1a2b3c4").
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    table = run / "vco_cases.csv"
    if not table.exists():
        sys.exit(f"plot_vco: {table} is missing (run the vco bench first)")
    lines = table.read_text().splitlines()
    about = lines[0].lstrip("# ") if lines[0].startswith("#") else ""
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    words = about.replace(",", " ").split()
    window = (float(words[words.index("window") + 1]), float(words[words.index("window") + 3])) if "window" in words else None
    vdd = float(words[words.index("VDD") + 1]) if "VDD" in words else None

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    bands = sorted({int(r["band"]) for r in rows})
    for band in bands:
        # the clamp copy (VCTRL = VDD, above the window) is shown on its own
        pts = sorted((float(r["vctrl_v"]), float(r["freq_ghz"]), r["counted"] == "1") for r in rows
                     if int(r["band"]) == band and (vdd is None or float(r["vctrl_v"]) < vdd - 1e-6) and r["freq_ghz"] != "nan")
        if not pts:
            continue
        line, = ax.plot([p[0] for p in pts], [p[1] for p in pts], "-", lw=1, label=f"band {band}")
        ax.plot([p[0] for p in pts if p[2]], [p[1] for p in pts if p[2]], "o", ms=4, color=line.get_color())
        ax.plot([p[0] for p in pts if not p[2]], [p[1] for p in pts if not p[2]], "o", ms=4, mfc="none", color=line.get_color())
    clamp = [r for r in rows if vdd is not None and abs(float(r["vctrl_v"]) - vdd) < 1e-6 and r["freq_ghz"] != "nan"]
    if clamp:
        ax.axhline(float(clamp[0]["freq_ghz"]), color="grey", lw=0.8, ls=":")
        ax.text(0.99, float(clamp[0]["freq_ghz"]), f"clamp (band 0, VCTRL = VDD) {float(clamp[0]['freq_ghz']):.2f} GHz",
                ha="right", va="bottom", fontsize=7, color="grey", transform=ax.get_yaxis_transform())
    for target in (0.8, 0.9, 1.0):
        ax.axhline(target, color="k", lw=0.6, ls="--")
    ax.axhline(1.05, color="r", lw=0.6, ls="--")
    ax.text(0.01, 1.05, "band_top 1.05 GHz", fontsize=7, color="r", va="bottom", transform=ax.get_yaxis_transform())
    if window:
        ax.axvspan(*window, color="tab:green", alpha=0.08)
        for edge in window:
            ax.axvline(edge, color="tab:green", lw=0.8)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("frequency at CK (GHz)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper left")
    corner = words[words.index("corner") + 1] if "corner" in words else "corner not recorded"
    ax.set_title(f"vco bench tuning curves, {corner}\n{sys.argv[3]}", fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_vco: wrote {out}")


if __name__ == "__main__":
    main()
