# ISEMO: build, run and test. Tools needed on the machine: ngspice, the sky130A kit under
# PDK_ROOT, and the sign-off command `signoff` (only its SIGNOFF PASS is signed off).
#   make setup   Python packages (numpy, scipy, pytest, matplotlib)
#   make main    the whole cell at typical: every bench once at tt, printing its figures
#   make test    the project's tests, then `signoff run` whole on each configuration in signoff/

PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCHES = gm thd noise idd rout terr tm stab startup psr
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup main test pytest signoff pending clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

main:
	@for b in $(BENCHES); do signoff sim signoff/isemo.toml $$b --corner tt || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; \
	  signoff run $$c -j $(JOBS) || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: every row not yet met and every part not yet built"; cat signoff/pending

test: pytest pending signoff

clean:
	rm -rf build/signoff build/work
