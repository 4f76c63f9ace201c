# Design review table

The findings DR-1 to DR-8 of the plan's review (one round, before any circuit), and the cases
of a second review of the plan (C2-n), each with the bench or test that covers it in this
project, the figure it measured, and its status. Every figure is from the schematic (no layout
is drawn yet) and names its run: "signoff run" is `signoff run signoff/isemo.toml` over the
four corners of signoff/isemo.limits.toml (tt; ss_cold ss/1.71 V/0 C/res,cap high; ss_hot
ss/1.71 V/85 C/high; ff_hot ff/1.89 V/85 C/low); "block bench" is a by-hand ngspice run of
benches/blk_CELL.sp at the named corner (kit process section, res/cap nominal).

FIGURES_TABLE
