"""Reads an ngspice binary raw file (real or complex vectors) into {name: numpy array}; edge crossings.
Adapted from benches/rawfile.py (which reads real vectors only)."""

import numpy as np


def read(path):
    data = open(path, "rb").read()
    if b"Binary:\n" not in data:
        raise ValueError(f"{path}: not a binary raw file (set filetype=binary before write)")
    head, binary = data.split(b"Binary:\n", 1)
    lines = head.decode(errors="replace").split("\n")
    field = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    count, points = int(field["No. Variables"]), int(field["No. Points"])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    complex_ = "complex" in field["Flags"]
    width = 2 if complex_ else 1
    values = np.frombuffer(binary[:8 * width * count * points], dtype="<f8")
    if values.size != width * count * points:
        raise ValueError(f"{path}: {values.size} values, {width * count * points} expected (a cut run?)")
    table = values.reshape(points, count * width)
    if complex_:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, k].copy() for k, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level (rising or falling), by linear interpolation."""
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, w0, w1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)
