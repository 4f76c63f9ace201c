# ISEMO: build, run and test. Tools needed on the machine: ngspice, the sky130A kit under
# PDK_ROOT, and the sign-off command `signoff` (only its SIGNOFF PASS is signed off).
#   make setup   Python packages (numpy, scipy, pytest, matplotlib)
#   make main    the whole cell at typical: every bench once at tt, printing its figures and rows (first
#                draws the mirrors and builds the test-mode logic that the benches simulate)
#   make test    the project's tests, then `signoff run` whole on each configuration in signoff/

PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCHES = gm thd noise idd rout terr tm stab startup release psr
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup main test pytest signoff pending clean layout tmctl tmctl-update

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# Every bench runs, whatever its rows say: `signoff sim` exits 1 when a row is missed (listed at the
# end, see signoff/pending) and 2 when the bench could not run, which fails the target.
main: layout tmctl
	@missed=""; for b in $(BENCHES); do signoff sim signoff/isemo.toml $$b --corner tt; rc=$$?; \
	  if [ $$rc = 1 ]; then missed="$$missed $$b"; elif [ $$rc != 0 ]; then echo "main: bench $$b could not run (exit $$rc)"; exit 1; fi; \
	  done; echo "main: every bench ran at tt; benches with a missed row:$${missed:- none}"

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn mirrors: klayout.db scripts write build/gds/ (never committed), which the analog
# configurations signoff/isemo_mirn.toml and isemo_mirp.toml check and extract.
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
layout:
	$(LAYOUT_PYTHON) layout/isemo_mirn.py
	$(LAYOUT_PYTHON) layout/isemo_mirp.py

# The test-mode logic as the whole-cell benches simulate it: the stock OpenROAD flow hardens
# rtl/isemo_tmctl.sv (flow/run_flow.sh, into build/flow) and flow/netlist.py turns its routed
# netlist into build/tmctl/isemo_tmctl.spice, which the sign-off's rebuilt check holds equal to
# the committed cells/isemo_tmctl.spice. After a change of the RTL or the flow, `make tmctl-update`.
KIT_HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FLOW_NETLIST = build/flow/results/sky130hd/isemo_tmctl/base/6_final.v
tmctl:
	@mkdir -p build/tmctl
	bash flow/run_flow.sh > build/tmctl/flow.log 2>&1 || { cat build/tmctl/flow.log; exit 1; }
	$(PYTHON) flow/netlist.py $(FLOW_NETLIST) $(KIT_HD_SPICE) > build/tmctl/isemo_tmctl.spice.tmp
	mv build/tmctl/isemo_tmctl.spice.tmp build/tmctl/isemo_tmctl.spice

tmctl-update: tmctl
	cp build/tmctl/isemo_tmctl.spice cells/isemo_tmctl.spice

# Every configuration at once, each with half the cores: the whole-cell configuration and the
# crossings each hold about half of the runs, and with -j of all the cores each the two oversubscribed
# the machine twice over and the longest benches (tm, stab, rout at ss_cold) ran past their
# time-outs. The drawn mirrors' short runs share the same cores. Each run's output is printed
# whole, in order, after all have ended.
SIGNOFF_JOBS ?= $(shell n=$$(( $(JOBS) / 2 )); [ $$n -ge 1 ] && echo $$n || echo 1)
signoff: layout tmctl
	@mkdir -p build/logs; for c in $(SIGNOFF_CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c -j $(SIGNOFF_JOBS) > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc ) & \
	  done; wait; status=0; for c in $(SIGNOFF_CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/logs/$$n.log; \
	  [ "$$(cat build/logs/$$n.rc 2>/dev/null)" = 0 ] || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: every row not yet met and every part not yet built"; cat signoff/pending

# The crossings that the specification's ranges allow and the four sign-off corners do not visit
# (signoff/isemo_crossings.toml: sf, fs, ff_hot_lv, ff_cold_lv, ss_cold_lp, ff_hot_hp, ss_cold_hv): the short
# whole-cell benches once at each, with the drawn mirrors extracted, on their own while working.
# `make signoff` (CI) runs the same configuration among the others, so every crossing stays a
# row. Reports go to build/crossings; docs/crossings.md holds the figures. Exits 1 while a
# crossing row is missed.
CROSSINGS_JOBS ?= 4
.PHONY: crossings
crossings: layout
	signoff run signoff/isemo_crossings.toml -j $(CROSSINGS_JOBS) --out build/crossings

# The datasheet's plots (docs/plots/*.png but the layouts) from a whole sign-off run's folder:
# isemo/plots.py says which of its files each plot reads. Fails, writing none, if one is missing.
RUN ?= build/signoff/isemo
.PHONY: plots
plots:
	$(PYTHON) -m isemo.plots $(RUN) docs/plots

test: pytest pending signoff

clean:
	rm -rf build/signoff build/work
