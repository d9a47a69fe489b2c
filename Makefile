# unaring: the PLL's main jobs. signoff (on this machine's PATH) runs every bench; ngspice runs the
# simulations and Icarus (through cocotb) the controller's RTL.
#   make loop    the whole transistor loop from the preset with a phase error at every corner; fails on a miss
#   make test    the whole sign-off (every bench at every corner), then what stays pending
#   make safety  the logic bench around the model, then the gate and divider benches on transistors
#   make layout  the drawn divider front (layout/*.tcl in Magic), then its sign-off (signoff/divfront.toml)
#   make flow    the controller's RTL through the kit's OpenROAD flow (flow/), judged: slack, DRC, power, reset
#   make port    the divider's figures for the port report (doc/port_figures.md)
#   make crossings  each block's shortest bench at the crossings of the specification's ranges (outside CI)
#   make supply-ripple  the supply bench against a long open-loop transient with VDD rippled and stepped (outside CI)
#   make datasheet RUN="CI check of X"  doc/datasheet.md from doc/datasheet.in.md and that run's folders
#   make help    every target, a line each

PYTHON ?= python3
CONFIG := signoff/unaring.toml
CORNERS := tt ss ff ff_hot ss_cold
# How many corners run at once (one ngspice thread each).
JOBS ?= 5

.PHONY: setup loop test safety plots clean gds layout flow crossings port supply-ripple help

# Every target, one line each (make help).
help:
	@echo "make setup          check the tools and PDK_ROOT, install the Python packages of requirements.txt"
	@echo "make gds            the drawn blocks' GDS (layout/*.tcl in Magic) into build/gds"
	@echo "make layout         the drawn divider front, then its sign-off (signoff/divfront.toml)"
	@echo "make flow           ctrl through the kit's OpenROAD flow, judged by the flow bench's rows; fails on a miss"
	@echo "make loop           the whole transistor loop from the preset at every corner; fails on a miss"
	@echo "make test           the whole sign-off (every bench at every corner), then signoff/pending"
	@echo "make safety         the logic bench, then the gate and divider benches at every corner; fails on a miss"
	@echo "make crossings      each block's shortest bench at the specification's crossings (outside CI)"
	@echo "make plots RUN=..   the lock transients of the last make loop and the drawn front into doc/plots"
	@echo "make plots-signoff RUN=..  the tuning curves and phase noise into doc/plots from the last make test"
	@echo "make supply-ripple  the supply bench against a long open-loop transient with VDD rippled and stepped (outside CI)"
	@echo "make port           the divider's port figures into doc/port_figures.md (runs in build/port)"
	@echo "make datasheet RUN=..  doc/datasheet.md from doc/datasheet.in.md and the last sign-off's folders"
	@echo "make clean          remove build/"
	@echo "make help           this list"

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
# flow/ctrl.sdc), then the flow bench's figures (flow/bench.py: slack at the slow, fast and cold timing
# corners, DRC, area, ctrl's power, the routed netlist's reset case), all through `signoff sim` of the
# flow bench, which judges its rows (flow_setup, flow_hold, flow_drc, flow_gl_reset, ctrl_power and the
# area): the run in build/flow/run/spec/flow/tt (the flow's outputs in its orfs/), signoff's output in
# build/flow/signoff.log, the figures in build/flow/figures.txt. It fails when signoff sim exits
# non-zero, when a row is missed or not measured (negative slack, a DRC violation, gl_reset_ok = 0,
# too much power), or when the bench printed no figures.
FLOW_RUN := build/flow/run/spec/flow/tt
flow: setup
	@rm -rf build/flow && mkdir -p build/flow
	@signoff sim $(CONFIG) flow --corner tt --out build/flow/run > build/flow/signoff.log 2>&1; echo $$? > build/flow/rc
	@grep -E "^[a-z0-9_]+ = " $(FLOW_RUN)/command.log > build/flow/figures.txt 2>/dev/null; cat build/flow/figures.txt
	@grep -h "^flow bench: " $(FLOW_RUN)/command.log 2>/dev/null | grep -v "Magic DRC: " || true
	@grep "^row " build/flow/signoff.log | tee build/flow/rows.txt
	@rc=$$(cat build/flow/rc); fail=0; \
	  test -s build/flow/figures.txt || { echo "flow: the bench printed no figures (see build/flow/signoff.log)"; fail=1; }; \
	  test -s build/flow/rows.txt || { echo "flow: no row was judged (see build/flow/signoff.log)"; fail=1; }; \
	  ! grep -E "missed|not measured" build/flow/rows.txt > /dev/null || { echo "flow: the rows above were missed or not measured"; fail=1; }; \
	  test $$rc = 0 || { echo "flow: signoff sim exited $$rc (see build/flow/signoff.log)"; fail=1; }; \
	  test $$fail = 0 || exit 1; echo "flow: every row above is met"

# Use case 1: the whole transistor loop (every block on transistors) from the preset with a phase
# error of at least 2 ns, at every corner, each through `signoff sim` with make loop's own
# configuration (sweeps/loop.toml: the project's with a longer time-out; CI's loop bench keeps its
# own). The corners run side by side, JOBS at once (tt first in the queue), one ngspice thread each:
# build/loop/CORNER.log is signoff's output, CORNER.rc its exit status, CORNER.time its CPU time
# (ngspice included), CORNER/spec/loop/CORNER/ the run. Each corner's start and end are printed with
# its elapsed time, and every LOOP_WATCH_S seconds each running corner's minutes and its ngspice
# process's deck and CPU time (the sign-off's ngspice set-up silences ngspice's own progress lines,
# and a deck's `unset norefvalue` does not bring them back). It prints signoff's verdict on each row and fails if a row is
# missed, if a row that the whole run measures (loop_lock at every corner; loop_lock_typical and power
# at tt) is not measured or has no verdict, or if a corner's signoff sim failed. The rows on figures
# that only the loop bench's transistor pair prints (LOOP_PAIR_FIGURES: loop_count, loop_correction,
# model_match) are named as not measured by this run. signoff sim exits 1 when a row is not measured,
# as those always are here: an exit of 1 passes only when the bench ran to its end (its cpu_s line)
# and every row it left unmet at that corner is one of those; any other exit status fails.
LOOP_CONFIG := sweeps/loop.toml
LOOP_CORNERS ?= $(CORNERS)
LOOP_WATCH_S ?= 300
LOOP_PAIR_FIGURES := count_errors correction_ok model_error_pct
LOOP_PAIR_ROW := ^[a-z_]+ row [a-z_]+, not measured: 1 of 1 runs gave no value: at [a-z_]+, no line '($(subst $() ,|,$(LOOP_PAIR_FIGURES))) = number' was printed
LOOP_RUN := c=$$0; date +%s > build/loop/$$c.start; echo "loop at $$c: started $$(date -u +%H:%M:%S) UTC"; \
  LOOP_WHOLE=1 /usr/bin/time -f "cpu_s = %U + %S" -o build/loop/$$c.time \
  signoff sim $(LOOP_CONFIG) loop --corner $$c --out build/loop/$$c > build/loop/$$c.log 2>&1; \
  rc=$$?; echo $$rc > build/loop/$$c.rc; \
  echo "loop at $$c: signoff sim exit $$rc after $$(( $$(date +%s) - $$(cat build/loop/$$c.start) )) s wall, $$(tail -1 build/loop/$$c.time)"
LOOP_WATCH := waited=0; while :; do test -e build/loop/all.done && break; sleep 10; waited=$$((waited + 10)); test $$waited -ge $(LOOP_WATCH_S) || continue; waited=0; \
  for c in $(LOOP_CORNERS); do test -e build/loop/$$c.rc && continue; \
    test -e build/loop/$$c.start || { echo "loop at $$c: waiting for a place"; continue; }; \
    run=$$(realpath -m build/loop/$$c/spec/loop/$$c); now="loop at $$c: $$(( ($$(date +%s) - $$(cat build/loop/$$c.start)) / 60 )) min"; \
    for p in $$(pgrep -x ngspice); do test "$$(readlink /proc/$$p/cwd)" = "$$run" || continue; \
      now="$$now, ngspice on $$(tr '\0' ' ' < /proc/$$p/cmdline | awk '{print $$NF}') for $$(ps -o times= -p $$p | tr -d ' ') s CPU"; done; \
    echo "$$now"; done; done
loop: setup gds
	@rm -rf build/loop && mkdir -p build/loop
	@($(LOOP_WATCH)) & watch=$$!; echo $(LOOP_CORNERS) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c '$(LOOP_RUN)' {}; \
	  touch build/loop/all.done; wait $$watch
	@grep -H "^row " $(foreach c,$(LOOP_CORNERS),build/loop/$(c).log) | sed 's|^build/loop/||; s|\.log:| |' > build/loop/rows_all.txt; \
	  grep -vE "$(LOOP_PAIR_ROW)" build/loop/rows_all.txt | tee build/loop/rows.txt; \
	  pair=$$(grep -E "$(LOOP_PAIR_ROW)" build/loop/rows_all.txt | awk '{print $$3}' | tr -d , | sort -u | tr '\n' ' '); \
	  echo "loop: not measured by this run (the loop bench's transistor pair measures them): $${pair:-none}"
	@for c in $(LOOP_CORNERS); do echo "== $$c"; run=build/loop/$$c/spec/loop/$$c; \
	  found=$$(grep -hE "^(band|ic_code|freq_error_ppm|settle_us|phase_error_start_ps|phase_error_end_ps|power_mw|duty_pct|vctrl_end_v|cpu_s) =|^loop bench:" \
	    $$run/command.log 2>/dev/null); test -n "$$found" && echo "$$found" | sed 's/^/   /' || echo "   no result: see build/loop/$$c.log"; done
	@fail=0; for c in $(LOOP_CORNERS); do \
	  test -s build/loop/$$c.rc || { echo "loop: $$c left no exit status"; fail=1; continue; }; rc=$$(cat build/loop/$$c.rc); \
	  for r in loop_lock $(if $(filter tt,$(LOOP_CORNERS)),$$(test $$c = tt && echo loop_lock_typical power)); do \
	    grep -qE "^$$c row $$r, (met|missed)" build/loop/rows.txt || { echo "loop: row $$r has no figure at $$c"; fail=1; }; done; \
	  if test $$rc = 1 && grep -q "^cpu_s = " build/loop/$$c/spec/loop/$$c/command.log 2>/dev/null \
	    && ! grep -qE "^$$c row [a-z_]+, (missed|not measured)" build/loop/rows.txt; then \
	    echo "loop: $$c's signoff sim exit 1 is the pair's rows alone"; \
	  elif test $$rc != 0; then echo "loop: signoff sim at $$c exited $$rc"; fail=1; fi; done; \
	  if grep -E "missed|not measured" build/loop/rows.txt > /dev/null; then echo "loop: rows above were missed or not measured"; fail=1; fi; \
	  test $$fail = 0 || exit 1; echo "loop: every row that the whole loop measures is met at $(LOOP_CORNERS)"

# The whole sign-off, then the list of what is not met or not built yet. signoff runs SIGNOFF_JOBS benches
# at once, one ngspice process each: at most 5, fewer on a smaller machine. This machine's 8 cores give
# the speed of about 4: eight copies of the loop bench's start run at once read 46.6 s of CPU each on
# average, four at once 36.5 s, one alone 35.5 s (CPU that CI counts against its budget). The CI check
# of 1711801 (eight at once) took 223.5 core-minutes in 39 minutes, that of 6bdf52e (six) 204.2 in 44,
# that of a528470 (five) 197.4 in 56.6: five, not four, for CI's hour.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); test $$n -gt 5 && n=5; echo $$n)
test: setup gds
	@signoff run -j $(SIGNOFF_JOBS) signoff/divfront.toml; front=$$?; \
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG); status=$$?; test $$front -eq 0 || status=$$front; \
	echo; echo "== signoff/pending: rows not met, and rows, cells and faults not built yet =="; \
	cat signoff/pending; exit $$status

# Use case 2: the logic bench around the model, then the gate and divider benches on transistors at
# every corner, each through `signoff sim` (signoff run has no way to run some rows alone). It prints
# signoff's verdict on each row and fails if any is missed or not measured, or if any run's signoff sim
# exited non-zero (each run's exit status is kept in build/safety/BENCH_CORNER.rc); divider_ratios is a
# row at ss only, so the other corners' runs do not print it.
SAFETY_SS_ROW := ^row divider_ratios, not measured: 1 of 1 runs gave no value: at (tt|ff|ff_hot|ss_cold),
SAFETY_RUNS ?= logic:tt $(foreach b,gate divider,$(foreach c,$(CORNERS),$(b):$(c)))
safety: setup
	@rm -rf build/safety && mkdir -p build/safety
	@echo $(SAFETY_RUNS) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c 'b=$${0%%:*}; c=$${0##*:}; \
	  signoff sim $(CONFIG) $$b --corner $$c --out build/safety/$${b}_$$c > build/safety/$${b}_$$c.log 2>&1; \
	  rc=$$?; echo $$rc > build/safety/$${b}_$$c.rc; echo "$$b at $$c: signoff sim exit $$rc"' {}
	@grep -h "^row " build/safety/*.log | grep -vE "$(SAFETY_SS_ROW)" \
	  | tee build/safety/rows.txt
	@for run in $(SAFETY_RUNS); do n=$$(echo $$run | tr : _); f=build/safety/$$n.rc; \
	  test -s $$f || { echo "safety: $$run left no exit status"; exit 1; }; rc=$$(cat $$f); \
	  if test $$rc = 1 && grep -q "^row divider_ratios, not measured" build/safety/$$n.log \
	    && ! grep "^row " build/safety/$$n.log | grep -vE "$(SAFETY_SS_ROW)" | grep -qE "missed|not measured"; then \
	    echo "safety: $$run's signoff sim exit 1 is divider_ratios alone (a row at ss only)"; \
	  elif test $$rc != 0; then echo "safety: signoff sim of $$run exited $$rc"; exit 1; fi; done
	@test -s build/safety/rows.txt || { echo "safety: no row was judged"; exit 1; }
	@! grep -E "missed|not measured" build/safety/rows.txt || { echo "safety: the rows above were missed or not measured"; exit 1; }
	@echo "safety: every row above is met"

# Outside CI: each block's shortest bench once at the crossings of the specification's ranges that CI
# does not run (sweeps/crossings.toml: the project's configuration plus those corners; the front
# bench through sweeps/crossings_front.toml), each run through `signoff sim` with its own folder
# build/crossings/BENCH_CORNER, its CPU time (ngspice included) in BENCH_CORNER.time. Not the loop
# bench (12 core-minutes a corner) nor the model bench. At most two ngspice processes at once (every
# bench runs one deck at a time): the vco and divider benches one after another, beside the other
# benches one after another. divider_sslike is the divider bench's 1.25 GHz run of every ratio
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

# The plots of the last runs: the lock transient of the last make loop at tt and at the corner of the
# others that settles last (its settle_us, or not settled at all), each titled with the run that RUN
# names by its commit, and the drawn front from its GDS (the klayout module of $PYTHON_EXE, which the
# machine provides):
#   make plots RUN="make loop on 1a2b3c4"
LOOP_RUN_DIR = build/loop/$(1)/spec/loop/$(1)
plots: setup gds
	@test -n "$(RUN)" || { echo 'plots: name the make loop run: make plots RUN="make loop on 1a2b3c4"'; exit 1; }
	$(PYTHON) benches/plot_lock.py $(call LOOP_RUN_DIR,tt) doc/plots/lock_tt.png "unaring transistor loop from the preset, tt ($(RUN))"
	@slow=$$(for c in $(filter-out tt,$(CORNERS)); do test -s $(call LOOP_RUN_DIR,$$c)/loop.raw || continue; \
	  s=$$(sed -n 's/^settle_us = //p' $(call LOOP_RUN_DIR,$$c)/command.log); echo "$${s:-inf} $$c"; done | sort -g | tail -1 | cut -d' ' -f2); \
	  test -n "$$slow" || { echo "plots: no make loop run at a corner other than tt"; exit 1; }; \
	  echo "plots: $$slow settles last of $(filter-out tt,$(CORNERS))"; \
	  $(PYTHON) benches/plot_lock.py $(call LOOP_RUN_DIR,$$slow) doc/plots/lock_$$slow.png \
	    "unaring transistor loop from the preset, $$slow, the last to settle ($(RUN))"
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

# Outside CI: the supply bench's check against a long transient. At SUPPLY_CORNERS, one after the other,
# `signoff sim` of the supply_ripple bench (benches/supply.py ripple): the supply bench itself, then the
# oscillator open loop at its lock point (bias, pump, filter, regulator, ring, restorer, divider, gate and
# buffer into 100 fF, all on transistors and on one VDD) with VDD rippled (10 mV at 1, 3 and 10 MHz at
# once) or stepped by 50 mV with a 1 ns edge (the directions of the bench's step), each run read edge by
# edge against a quiet run from the same start and put through the corner's loop model, beside the
# bench's paths driven by the same VDD. build/supply_ripple/CORNER.log is signoff's output, CORNER.time
# its CPU time (ngspice included), CORNER/spec/supply_ripple/CORNER/long_*.txt the edges. It prints each
# corner's figures and fails when a run fails or prints none. About 12 CPU-minutes a corner.
SUPPLY_CORNERS ?= tt ss_cold
supply-ripple: setup gds
	@rm -rf build/supply_ripple && mkdir -p build/supply_ripple
	@fail=0; for c in $(SUPPLY_CORNERS); do \
	  /usr/bin/time -f "cpu_s = %U + %S" -o build/supply_ripple/$$c.time \
	    signoff sim $(CONFIG) supply_ripple --corner $$c --out build/supply_ripple/$$c > build/supply_ripple/$$c.log 2>&1; \
	  run=build/supply_ripple/$$c/spec/supply_ripple/$$c/command.log; \
	  echo "== $$c ($$(tail -1 build/supply_ripple/$$c.time))"; \
	  grep -q "^cpu_s = " $$run 2>/dev/null || { echo "supply-ripple: the run at $$c did not finish (build/supply_ripple/$$c.log)"; fail=1; }; \
	  grep -E "^(pushing_ps_per_mv|pushing_at_[0-9]+mhz_ps_per_mv|step_ps|step_(rise|fall)_ps|long_[a-z0-9_]+) =" $$run 2>/dev/null \
	    | sed 's/^/   /' | grep . || { echo "supply-ripple: no figures at $$c"; fail=1; }; done; \
	  test $$fail = 0
