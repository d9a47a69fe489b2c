"""What unaring's block benches (vco, divider, gate, pump, startup) share around ngspice: failing
with the bench's name, the environment that signoff gives a command bench, the kit's standard cells
that the blocks instantiate, and one deck run that fails the bench on any error in its log."""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(sys.argv[0]).stem          # the bench's script: vco, divider, gate, pump or startup
# A log line that makes a run's results worthless: an error, a time-step failure, an abort, an
# operating point that even source stepping could not reach, or a vector a .meas or write asked for.
ERRORS = (r"^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|aborted|run simulation failed"
          r"|source stepping failed|no such vector")


def fail(message):
    print(f"{BENCH} bench: {message}", file=sys.stderr)
    sys.exit(1)


def need(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff (signoff sim signoff/unaring.toml {BENCH})")
    return value


def kit_cells(texts):
    """The kit's standard cells that the blocks instantiate, cut from the kit's SPICE."""
    names = sorted({name.lower() for text in texts for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text, re.I)})
    if not names:
        return ""
    kit = Path(need("PDK_ROOT"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", kit, re.S | re.M | re.I)
        if not match:
            fail(f"the kit has no cell {name}")
        found.append(match[0])
    return "\n".join(["* The kit's standard cells used by the blocks", *found]) + "\n"


def ngspice(deck, name, folder, expected=None):
    """Runs one deck in batch mode in folder; any error line (but those matching the regex expected)
    or a non-zero exit fails the bench. Returns the log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.search(ERRORS, line) and not (expected and re.search(expected, line))]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed on {name}.sp: {(bad or ['exit code %d' % done.returncode])[0].strip()}; "
             f"see {Path(folder) / (name + '.log')}")
    return log
