# gavotte-mdll: the user's verbs.
#   make          set up, then run the loop bench at the typical corner and print its figures
#   make test     set up, then run the measurement tests (pytest)
#   make layout   draw the charge pump (build/layout/cp.gds); make plots redraws its PNG
#   make signoff  draw the pump, then every configuration in signoff/, whole (what CI runs after `make test`)
#   make BENCH    one bench at CORNER (default tt): ring pump pumptran deadzone div bias outbuf pfd
#                 pumpstart inject model logic
#   make sweeps   the whole ALIGN-release and REF-offset sweeps at every corner (hours; outside CI)
#   make loop80   the transistor loop with an 80 MHz reference at CORNER (outside CI)
#   make dj-halfstep   the loop at tt with its transistor runs at 400 steps a ring cycle (outside CI)
#   make behavioural   the behavioural loop deck (judged by no row)
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/gavotte.toml
BENCHES := ring pump pumptran deadzone div bias outbuf pfd pumpstart inject model logic

.PHONY: all setup test signoff loop loop80 dj-halfstep sweeps behavioural layout plots $(BENCHES) clean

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

# Simulations at a time: each copy of the extracted pump (335 devices) takes about 0.27 GB in
# ngspice (a scratch deck: 18 MB with none, 0.29 GB with one, 0.83 GB with three), the deadzone
# deck with 13 copies 6.5 GB, and eight runs at once ran the 23 GB machine out of memory (run F:
# the deadzone runs at every corner were killed). Ten with 24 GB of swap or more (.ci/run makes
# a 32 GB swap file where it may). Run V, with the three deadzone corners, a ring and three div
# runs at once (23.2 GB), finished with 0.8-1.5 GB swapped where it was sampled; the model
# bench's pump deck now runs in halves (3 GB). Nine or more, not seven, because `signoff run` gives each of
# gavotte's three faults a third of the slots, three, so that the model bench's three
# corners under the pump fault run at once instead of in two rounds (doc/notes/ci-time.md).
# Ten, not nine: at nine the loop bench's third corner, handed out after the model bench's
# corners, waited for a slot until 38 minutes in, and at 60 minutes a corner beside the other
# runs it ended the spec check at 100 minutes (runs W and X); the tenth slot starts it with the
# other two. Before that the tenth slot runs the model bench's first corner beside the three
# deadzone runs, which end by 27 minutes with KLU (run X): about 36 GB at the peak, the swap
# file's share under 14 GB (17 GB was seen swapped in run W). Not yet run in CI at ten
# (doc/notes/ci-time.md).
# Seven with 8 GB of swap, else three.
SIGNOFF_JOBS ?= $(shell awk '/^SwapTotal/ {print ($$2 >= 24000000) ? 10 : ($$2 >= 8000000) ? 7 : 3}' /proc/meminfo)
signoff: setup layout
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run -j $(SIGNOFF_JOBS) $$c || rc=1; done; exit $$rc

clean:
	rm -rf build
