# unaring: the PLL's main jobs. signoff (on this machine's PATH) runs every bench; ngspice runs the
# simulations and Icarus (through cocotb) the controller's RTL.
#   make loop    the whole transistor loop from the preset with a phase error, at tt, then every corner
#   make test    the whole sign-off (every bench at every corner), then what stays pending
#   make safety  the logic bench around the model, then the gate and divider benches on transistors
#   make layout  the drawn divider front (layout/*.tcl in Magic), then its sign-off (signoff/divfront.toml)

PYTHON ?= python3
CONFIG := signoff/unaring.toml
CORNERS := tt ss ff ff_hot ss_cold
# How many corners run at once (one ngspice thread each).
JOBS ?= 5

.PHONY: setup loop test safety plots clean gds layout

# The drawn blocks: one Magic Tcl script each (the kit's device generators, wires drawn by hand) that
# writes build/gds/CELL.gds. No GDS is committed; every sign-off builds them first.
DRAWN := div2 div23_dcvsl
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
gds: $(foreach c,$(DRAWN),build/gds/$(c).gds)
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && $(MAGIC) ../../layout/$*.tcl </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "gds: $@ was not written (see build/gds/$*.log)"; exit 1; }

# Use case 4: the drawn front alone, against its locked limits (DRC, LVS, extraction, the front bench).
layout: setup gds
	signoff run signoff/divfront.toml


# What the project needs on a fresh machine: the Python packages its scripts import (requirements.txt);
# signoff, ngspice, iverilog and magic come with the machine, and their absence stops here.
setup:
	@for tool in signoff ngspice iverilog magic; do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH; this project needs it"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "setup: PDK_ROOT does not hold sky130A"; exit 1; }
	@$(PYTHON) -c "import numpy, matplotlib, scipy, cocotb" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import numpy, matplotlib, scipy, cocotb" || { echo "setup: the Python packages did not install"; exit 1; }

# The whole transistor loop (every block on transistors) from the preset with a phase error of at
# least 2 ns: typical first, then the other corners side by side. Each corner's log is build/loop/CORNER.log.
loop: setup
	@mkdir -p build/loop
	LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner tt --out build/loop/tt 2>&1 | tee build/loop/tt.log
	@echo $(filter-out tt,$(CORNERS)) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c \
	  'LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner {} --out build/loop/{} > build/loop/{}.log 2>&1; echo "loop at {}: exit $$?"'
	@for corner in $(CORNERS); do echo "== $$corner"; \
	  grep -E "freq_error_ppm|power_mw|duty_pct|settle" build/loop/$$corner.log || echo "   no result: see build/loop/$$corner.log"; done

# The whole sign-off, then the list of what is not met or not built yet.
test: setup gds
	@signoff run signoff/divfront.toml; front=$$?; \
	signoff run $(CONFIG); status=$$?; test $$front -eq 0 || status=$$front; \
	echo; echo "== signoff/pending: rows not met, and rows, cells and faults not built yet =="; \
	cat signoff/pending; exit $$status

# Use case 2: the logic bench around the model, then the gate and divider benches on transistors at
# every corner, each through `signoff sim` (signoff run has no way to run some rows alone). It prints
# signoff's verdict on each row and fails if any is missed or not measured; divider_ratios is a row at
# ss only, so the other corners' runs do not print it.
SAFETY_RUNS ?= logic:tt $(foreach b,gate divider,$(foreach c,$(CORNERS),$(b):$(c)))
safety: setup
	@rm -rf build/safety && mkdir -p build/safety
	@echo $(SAFETY_RUNS) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c 'b=$${0%%:*}; c=$${0##*:}; \
	  signoff sim $(CONFIG) $$b --corner $$c --out build/safety/$${b}_$$c > build/safety/$${b}_$$c.log 2>&1; \
	  echo "$$b at $$c: signoff sim exit $$?"' {}
	@grep -h "^row " build/safety/*.log | grep -vE "^row divider_ratios, not measured: 1 of 1 runs gave no value: at (tt|ff|ff_hot|ss_cold)," \
	  | tee build/safety/rows.txt
	@test -s build/safety/rows.txt || { echo "safety: no row was judged"; exit 1; }
	@! grep -E "missed|not measured" build/safety/rows.txt || { echo "safety: the rows above were missed or not measured"; exit 1; }
	@echo "safety: every row above is met"

# The plots of the last runs: lock transient (make loop at tt), tuning curves, phase noise by source;
# and the drawn front from its GDS (the klayout module of $PYTHON_EXE, which the machine provides).
plots: setup gds
	$(PYTHON) benches/plot_lock.py build/loop/tt doc/plots/lock_tt.png "unaring transistor loop from the preset, tt (make loop)"
	$${PYTHON_EXE:?the klayout module comes with PYTHON_EXE} layout/plot.py build/gds doc/plots/layout.png

clean:
	rm -rf build
