# tests/cases

Inputs written for the project's own tests (none taken from elsewhere):
- garbled.dat: a wrdata file whose last value is text, which the reader must refuse.
- ragged.dat: a wrdata file whose second row has fewer columns, which the reader must refuse.
- swapped_scale.dat: a wrdata file with two samples out of time order, which the reader must refuse.
- truncated_raw.txt: an ngspice ASCII raw file that announces three points and holds two and a half,
  which the raw reader must refuse.
- garbled_raw.txt: an ngspice ASCII raw file whose last value is a word, which the raw reader must
  refuse.
- netlist/tmctl.v, netlist/kit.spice: a gate-level isemo_tmctl in the form of the flow's routed
  netlist, and three cell headers in the form of the kit's SPICE file (one with a continuation
  line), for flow/netlist.py; the tests derive the failing inputs from them.
- kit_cells.spice: two subcircuits in the form of the kit's standard-cell SPICE library, for the
  model's test of the kit cells that a whole-cell deck needs (their devices are placeholders).
- plots/make_run.py: writes a small synthetic run folder in the layout that `signoff run` leaves,
  with known data, for tests/test_plots.py (written at test time into a temporary folder).
