# unaring: the PLL's main jobs. signoff (on this machine's PATH) runs every bench; ngspice runs
# the simulations. `make loop` locks the transistor loop at typical; `make test` runs the whole
# sign-off and prints what stays pending.

PYTHON ?= python3
CONFIG := signoff/unaring.toml
# The folder of the typical loop run that `make plots` draws (make loop leaves it here).
LOOP_RUN ?= build/signoff/unaring.sim.loop/spec/loop/tt

.PHONY: setup loop test swaps plots clean

# What the project needs on a fresh machine: the Python packages its scripts import; signoff and
# ngspice come with the machine, and their absence stops here.
setup:
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH; this project needs it"; exit 1; }
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH; this project needs it"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "setup: PDK_ROOT does not hold sky130A"; exit 1; }
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The whole transistor loop at the typical corner: its lock and power.
loop: setup
	signoff sim $(CONFIG) loop --corner tt

# The whole sign-off, then the list of what is not met or not built yet.
test: setup
	@signoff run $(CONFIG); status=$$?; \
	echo; echo "== signoff/pending: rows not met, and rows, cells and faults not built yet =="; \
	cat signoff/pending; exit $$status

# The swap runs at typical: the loop closed on behavioural blocks (benches/ideal.spice), then one
# transistor block more at a time, in this order; each run in its own folder, four at once.
SWAP_ORDER := lpf gate divider lvl ring reg cp pfd bias
swaps: setup
	@rm -rf build/swaps && mkdir -p build/swaps; rest="$(SWAP_ORDER)"; k=0; \
	while :; do echo "$$k $$(echo $$rest | tr ' ' ',')" >> build/swaps/plan; [ -z "$$rest" ] && break; \
	  case "$$rest" in *" "*) rest=$${rest#* };; *) rest="";; esac; k=$$((k+1)); done
	@xargs -P 4 -L 1 sh -c 'LOOP_IDEAL="$$1" signoff sim $(CONFIG) loop --corner tt --out build/swaps/$$0 \
	  > build/swaps/$$0.log 2>&1; echo "swap $$0 ($${1:-none} behavioural) finished"' < build/swaps/plan
	@while read k list; do echo "== swap $$k, behavioural: $${list:-none}"; \
	  grep -E "freq_error|power_mw|band =|kvco|ic_code" build/swaps/$$k.log || echo "   no result: see build/swaps/$$k.log"; \
	done < build/swaps/plan

# The lock transient of the last typical loop run (make loop first).
plots: setup
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN) docs/plots/lock_tt.png "unaring transistor loop, tt (loop bench)"

clean:
	rm -rf build
