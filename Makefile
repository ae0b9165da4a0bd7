# gavotte-mdll: the user's verbs.
#   make          set up, then run the transistor loop at the typical corner and print its figures
#   make test     set up, then run the measurement tests (pytest)
#   make signoff  every configuration in signoff/, whole (what CI runs after `make test`)
#   make BENCH    one block bench at the typical corner: ring pump deadzone div bias outbuf pfd
#   make behavioural   the behavioural loop deck (judged by no row)
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/gavotte.toml
BENCHES := ring pump deadzone div bias outbuf pfd

.PHONY: all setup test signoff loop behavioural $(BENCHES) clean

all: loop

# Installs what the project imports; the EDA tools (ngspice, signoff) come with the machine
# and are checked, not installed.
setup:
	@for t in ngspice signoff; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

behavioural:
	mkdir -p build/behavioural
	ngspice -b benches/loop_behavioural.sp

signoff: setup
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

clean:
	rm -rf build
