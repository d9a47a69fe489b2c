# unaring: the PLL's main jobs. signoff (on this machine's PATH) runs every bench; ngspice runs the
# simulations and Icarus (through cocotb) the controller's RTL.
#   make loop    the whole transistor loop from the preset with a phase error, at tt, then every corner
#   make test    the whole sign-off (every bench at every corner), then what stays pending
#   make safety  the logic bench around the model, then the gate and divider benches on transistors
#   make layout  the drawn divider front (layout/*.tcl in Magic), then its sign-off (signoff/divfront.toml)
#   make flow    the controller's RTL through the kit's OpenROAD flow (flow/), then its slack, DRC and area
#   make port    the divider's figures for the port report (doc/port_figures.md)
#   make crossings  each block's shortest bench at the crossings of the specification's ranges (outside CI)
#   make datasheet RUN="CI check of X"  doc/datasheet.md from doc/datasheet.in.md and that run's folders

PYTHON ?= python3
CONFIG := signoff/unaring.toml
CORNERS := tt ss ff ff_hot ss_cold
# How many corners run at once (one ngspice thread each).
JOBS ?= 5

.PHONY: setup loop test safety plots clean gds layout flow crossings port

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
# signoff, ngspice, iverilog, magic, openroad and yosys (the flow's) come with the machine, and their
# absence stops here.
setup:
	@for tool in signoff ngspice iverilog magic openroad yosys; do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH; this project needs it"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "setup: PDK_ROOT does not hold sky130A"; exit 1; }
	@$(PYTHON) -c "import numpy, matplotlib, scipy, cocotb" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import numpy, matplotlib, scipy, cocotb" || { echo "setup: the Python packages did not install"; exit 1; }

# The controller's flow: logic/rtl through the kit's stock OpenROAD-flow-scripts on sky130hd (flow/config.mk,
# flow/ctrl.sdc), every output in build/flow/orfs, then the flow bench's figures (flow/bench.py: slack at
# the slow and fast corners, DRC, area, the routed netlist's reset case), also in build/flow/figures.txt.
flow: setup
	@mkdir -p build/flow
	@$(PYTHON) flow/bench.py > build/flow/figures.txt; status=$$?; cat build/flow/figures.txt; exit $$status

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
# signoff's verdict on each row and fails if any is missed or not measured, or if any run's signoff sim
# exited non-zero (each run's exit status is kept in build/safety/BENCH_CORNER.rc); divider_ratios is a
# row at ss only, so the other corners' runs do not print it.
SAFETY_RUNS ?= logic:tt $(foreach b,gate divider,$(foreach c,$(CORNERS),$(b):$(c)))
safety: setup
	@rm -rf build/safety && mkdir -p build/safety
	@echo $(SAFETY_RUNS) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c 'b=$${0%%:*}; c=$${0##*:}; \
	  signoff sim $(CONFIG) $$b --corner $$c --out build/safety/$${b}_$$c > build/safety/$${b}_$$c.log 2>&1; \
	  rc=$$?; echo $$rc > build/safety/$${b}_$$c.rc; echo "$$b at $$c: signoff sim exit $$rc"' {}
	@grep -h "^row " build/safety/*.log | grep -vE "^row divider_ratios, not measured: 1 of 1 runs gave no value: at (tt|ff|ff_hot|ss_cold)," \
	  | tee build/safety/rows.txt
	@for run in $(SAFETY_RUNS); do f=build/safety/$$(echo $$run | tr : _).rc; \
	  test -s $$f || { echo "safety: $$run left no exit status"; exit 1; }; \
	  test "$$(cat $$f)" = 0 || { echo "safety: signoff sim of $$run exited $$(cat $$f)"; exit 1; }; done
	@test -s build/safety/rows.txt || { echo "safety: no row was judged"; exit 1; }
	@! grep -E "missed|not measured" build/safety/rows.txt || { echo "safety: the rows above were missed or not measured"; exit 1; }
	@echo "safety: every row above is met"

# Outside CI: each block's shortest bench once at the crossings of the specification's ranges that CI
# does not run (sweeps/crossings.toml: the project's configuration plus those corners; the front
# bench through sweeps/crossings_front.toml), each run through `signoff sim` with its own folder
# build/crossings/BENCH_CORNER, its CPU time (ngspice included) in BENCH_CORNER.time. Not the loop
# bench (12 core-minutes a corner) nor the model bench. At most three ngspice processes at once: the
# vco and divider benches (two decks at once each) one after another, beside the other benches (one
# deck each) one after another. divider_sslike is the divider bench's 1.25 GHz run of every ratio
# at the ss-device crossings. It prints signoff's verdict on each row and fails if any is missed or
# not measured; divider_ratios is a row at ss only, so the crossings' divider runs do not print it.
CROSSINGS := ff_lowv_hot ff_rc_high ss_rc_low ss_cold_hiv ff_rc_high_hot ss_rc_low_cold
CROSS_PAIRS ?= $(foreach c,$(CROSSINGS),vco:$(c) divider:$(c) $(if $(filter ss_%,$(c)),divider_sslike:$(c)))
CROSS_SINGLES ?= $(foreach c,$(CROSSINGS),pwflag:$(c) startup:$(c) gate:$(c) pump:$(c) front:$(c))
CROSS_RUN := b=$${0%:*}; c=$${0\#*:}; cfg=sweeps/crossings.toml; test $$b = front && cfg=sweeps/crossings_front.toml; \
  /usr/bin/time -f "cpu_s = %U + %S" -o build/crossings/$${b}_$$c.time \
  signoff sim $$cfg $$b --corner $$c --out build/crossings/$${b}_$$c > build/crossings/$${b}_$$c.log 2>&1; \
  echo "$$b at $$c: signoff sim exit $$? ($$(cat build/crossings/$${b}_$$c.time | tail -1))"
crossings: setup gds
	@rm -rf build/crossings && mkdir -p build/crossings
	@(echo $(CROSS_PAIRS) | tr ' ' '\n' | xargs -I{} sh -c '$(CROSS_RUN)' {}) & \
	 (echo $(CROSS_SINGLES) | tr ' ' '\n' | xargs -I{} sh -c '$(CROSS_RUN)' {}); wait
	@grep -H "^row " build/crossings/*.log | sed 's|^build/crossings/||; s|\.log:| |' \
	  | grep -vE " row divider_ratios, not measured: 1 of 1 runs gave no value: at [a-z_]+," | tee build/crossings/rows.txt
	@test -s build/crossings/rows.txt || { echo "crossings: no row was judged"; exit 1; }
	@! grep -E "missed|not measured" build/crossings/rows.txt || { echo "crossings: the rows above were missed or not measured"; exit 1; }
	@echo "crossings: every row above is met"

# The plots of the last runs: lock transient (make loop at tt) and the drawn front from its GDS (the
# klayout module of $PYTHON_EXE, which the machine provides).
plots: setup gds
	$(PYTHON) benches/plot_lock.py build/loop/tt doc/plots/lock_tt.png "unaring transistor loop from the preset, tt (make loop)"
	$${PYTHON_EXE:?the klayout module comes with PYTHON_EXE} layout/plot.py build/gds doc/plots/layout.png

# The tuning curves (vco bench at tt, ss, ff) and the phase noise by source (model bench at tt) from the
# out folder of the last sign-off (make test), each titled with the run that RUN names by its commit:
#   make plots-signoff RUN="CI check of 1a2b3c4"
PLOT_OUT ?= build/signoff/unaring/spec
.PHONY: plots-signoff
plots-signoff: setup
	@test -n "$(RUN)" || { echo 'plots-signoff: name the run: make plots-signoff RUN="CI check of 1a2b3c4"'; exit 1; }
	for c in tt ss ff; do $(PYTHON) benches/plot_vco.py $(PLOT_OUT)/vco/$$c doc/plots/vco_$$c.png "$(RUN)" || exit 1; done
	$(PYTHON) model/plot_phase_noise.py $(PLOT_OUT)/model/tt/noise.npz doc/plots/phase_noise_tt.png "$(RUN)"

# The divider's figures for the port report (doc/port_report.md): the front bench at tt, ss and ff_hot,
# extracted and schematic; the whole divider's power (sweeps/port.toml) at tt and ss; the area. It
# writes doc/port_figures.md (generated; runs in build/port/).
port: setup gds
	$(PYTHON) benches/port.py

clean:
	rm -rf build

# The datasheet: doc/datasheet.md written from doc/datasheet.in.md and the last sign-off's out folders
# (build/signoff/unaring and build/signoff/divfront, as make test leaves them), the configurations,
# signoff/pending and doc/port_figures.md (make port). RUN names that run and is printed as given:
#   make datasheet RUN="CI check of 1a2b3c4"
# DATASHEET_OUT and DATASHEET_FRONT name other out folders; DATASHEET_FLAGS=--allow-missing writes a
# draft when doc/port_figures.md or an out folder is missing.
DATASHEET_OUT ?= build/signoff/unaring
DATASHEET_FRONT ?= build/signoff/divfront
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo 'datasheet: name the run: make datasheet RUN="CI check of 1a2b3c4"'; exit 1; }
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --out $(DATASHEET_OUT) --front $(DATASHEET_FRONT) $(DATASHEET_FLAGS)
