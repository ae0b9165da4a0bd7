# gavotte-mdll: the user's verbs.
#   make          set up, then run the loop bench at the typical corner and print its figures
#   make test     set up, then run the measurement tests (pytest)
#   make layout   draw the charge pump (build/layout/cp.gds); make plots redraws its PNG
#   make signoff  draw the pump, then every configuration in signoff/, whole (what CI runs after `make test`)
#   make BENCH    one bench at CORNER (default tt): ring pump pumptran deadzone div bias outbuf pfd
#                 pfdearly pumpstart inject model logic
#   make sweeps   the whole ALIGN-release and REF-offset sweeps at every corner (hours; outside CI)
#   make loop80   the transistor loop with an 80 MHz reference at CORNER (outside CI)
#   make dj-halfstep   the loop at tt with its transistor runs at 400 steps a ring cycle (outside CI)
#   make behavioural   the behavioural loop deck (judged by no row)
#   make flow     the logic through the stock OpenROAD flow into build/flow, with its figures
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/gavotte.toml
BENCHES := ring pump pumptran deadzone div bias outbuf pfd pfdearly pumpstart inject model logic

.PHONY: all setup test signoff loop loop80 dj-halfstep sweeps behavioural layout plots flow $(BENCHES) clean

all: loop

# Installs what the project imports; the EDA tools (ngspice, signoff) come with the machine
# and are checked, not installed.
setup:
	@for t in ngspice signoff iverilog vvp; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop80: setup
	LOOP_FREF_HZ=80e6 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop80/$(CORNER)

dj-halfstep: setup
	LOOP_DJ_STEPS=400 signoff sim $(CONFIG) loop --corner tt --out build/dj-halfstep

# The whole sweeps run in slices that each fit the bench's time-out: 34 scenario decks a corner
# (the offset sweep at two settings, ALIGN releases from 16 states at two), two to a slice.
SWEEP_SLICES := 17
sweeps: setup
	@for c in tt ss ff; do \
	  for k in $$(seq 1 $(SWEEP_SLICES)); do GAVOTTE_SWEEP=full:$$k/$(SWEEP_SLICES) signoff sim $(CONFIG) inject --corner $$c -j 1 --out build/sweeps/inject_$${c}_$$k || exit 1; done; \
	done

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The drawn charge pump, build/layout/cp.gds
PYTHON_EXE ?= python3
layout: setup
	$(PYTHON_EXE) layout/cp.py

# The layout plot for the datasheet, doc/plots/cp_layout.png (committed)
plots: layout
	$(PYTHON_EXE) layout/plot.py

behavioural:
	mkdir -p build/behavioural
	ngspice -b benches/loop_behavioural.sp

# Work folder build/flow; FLOW_CORES sets OpenROAD's threads (default 1)
flow:
	@for t in make yosys openroad; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	$(PYTHON) flow/run.py

# One simulation a core, at most eight, and one for each 2.5 GB of available memory: the largest
# runs hold about 1 GB of ngspice a deck and up to three decks (loop, model), so eight runs
# stay under 20 GB together (doc/notes/ci-time.md).
SIGNOFF_JOBS ?= $(shell awk '/^MemAvailable/ {j = int($$2 / 2500000); print (j > 8) ? 8 : ((j < 1) ? 1 : j)}' /proc/meminfo)
# The pump's own configuration (its extraction, LVS, charge bench and layout fault, about ten
# CPU-minutes) runs beside the MDLL's on SIDE_JOBS more, its output printed once both have ended.
SIDE_JOBS ?= 2
SIGNOFF_MAIN := signoff/gavotte.toml
SIGNOFF_SIDE := $(filter-out $(SIGNOFF_MAIN) %.limits.toml,$(wildcard signoff/*.toml))
signoff: setup layout
	@mkdir -p build; rc=0; pids=""; \
	for c in $(SIGNOFF_SIDE); do \
	  signoff run -j $(SIDE_JOBS) $$c > build/$$(basename $$c .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	echo "== signoff run $(SIGNOFF_MAIN)"; signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_MAIN) || rc=1; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(SIGNOFF_SIDE); do \
	  echo "== signoff run $$c (beside the one above)"; cat build/$$(basename $$c .toml).signoff.log; done; \
	exit $$rc

clean:
	rm -rf build
