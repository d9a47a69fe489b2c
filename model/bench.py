#!/usr/bin/env python3
"""unaring's model script, as signoff runs it (signoff/unaring.toml):

    python3 model/bench.py model    the model bench: every block measured at the corner, then the
                                    linear loop, noise by source and the event model (model/modelbench.py)
    python3 model/bench.py loop     the loop bench: the settling run and the transistor runs
                                    (model/loopbench.py)

Both read $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_VDD and work in $SIGNOFF_DIR; each prints its
figures as "name = number" lines and exits non-zero when a simulation fails.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

BENCHES = {"model": "modelbench", "loop": "loopbench"}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: python3 model/bench.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        sys.exit(2)
    module = __import__(BENCHES[sys.argv[1]])
    result = module.main()
    sys.exit(result if isinstance(result, int) else 0)


if __name__ == "__main__":
    main()
