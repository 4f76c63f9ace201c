# Design review table

The findings DR-1 to DR-8 of the plan's review (one round, before any circuit), and the cases
of a second review of the plan (C2-n), each with the bench or test that covers it in this
project, the figure it measured, and its status. The figures of the first two tables are from
the schematic, before the mirrors were drawn, and each names its run: **full run** is the last whole `signoff run
signoff/isemo.toml` over the four corners of signoff/isemo.limits.toml (tt; ss_cold ss/1.71 V/
0 C/res,cap high; ss_hot ss/1.71 V/85 C/high; ff_hot ff/1.89 V/85 C/low), with the cells as
committed beside this table; **sim C** is `signoff sim signoff/isemo.toml BENCH --corner C` with
the same cells.

| id | finding (short) | covered by | measured figure | status |
|---|---|---|---|---|
| DR-1 | The cell must drive its own next stage: inputs and outputs at 0.85 V, the pair's tails need headroom | gm and thd benches at VICM = 0.85 V, each output loaded by a real isemo_vi input (isemo_load), every corner; gm.sp prints the tail's VSD (one 40 uA tail at the centre tap of R_deg, see docs/failures.md) | Gm 98.59 uS tt, 83.88-110.2 uS over the corners; THD -47.13 dBc tt, -44.15 dBc ss_cold (worst); tail VSD 397 mV tt, 291 mV ss_cold, 381 mV ss_hot, 537 mV ff_hot (full run) | closed; THD margin at ss_cold is 0.15 dB |
| DR-2 | Test-mode pad path: series switches SOP/SON, pad switches PP/PN, drops <= 20 mV at 50 uA | tm bench at 2, 20, 50 uA, every corner, prints each pad switch's drop; rows tm_terr and tm_rout | pad switch drop at 50 uA: 10.2 mV tt, 16.6 mV ss_cold, 19.0 mV ss_hot, 8.8 mV ff_hot; tm_terr -0.111 pts worst (ff_hot); tm_rout -0.113% worst (ss_hot) (full run) | closed for the drops and both rows; the off switches' conductance (< 1 nS at ff_hot) is not measured by a bench of its own |
| DR-3 | Each IAFCM's loop can stay dead after power-up | startup bench: 10 us and 1 ms ramps, supply current and both output currents, every corner; an operating point started with every K at 0 V | settle after the ramp's end <= 3.23 us (ss_cold); from K = 0 every K ends high (NMOS 0.94-1.03 V, PMOS 0.44-0.80 V) and the outputs at 0.004-0.029 uA (all four mirrors run) (full run) | closed; the start-ups' own idle leak is not measured apart from the idle side's reading in tm_terr |
| DR-4 | Level-shift loop: damping against phase and current | stab bench in normal mode (input step; load reference step) and test mode (tester step); gm bench phase at 10 MHz on ss_hot; idd | overshoot 36.1-53.5% normal mode (input step), 5.9-28.3% test mode (worst ss_cold / ff_hot); excess phase 10.0 deg at ss_hot, 7.5-10.0 deg over the corners; idd 0.432 mA tt (full run) | open: the stability row is missed (signoff/pending); the normal-mode figure includes C_lead's lead (docs/failures.md) |
| DR-5 | Loop and shifter stacks at 50 uA and 1.71 V | terr at 50 uA on ss_cold and ss_hot; terr.sp prints K_n, K_p, the NMOS shifter's top node (t1_top_mv = VDD - t1) and the PMOS mirror gate | terr at 50 uA: -0.171% worst (ss_cold); K_p 0.22 V at 50 uA ss_cold (lowest), 0.39 V ss_hot; t1 sits 90.7 mV (ss_cold) and 88.3 mV (ss_hot) below VDD at 50 uA (full run) | closed for the finding's failing case: regulation holds at 50 uA and 1.71 V (terr at 50 uA met at the four corners); the plan's 0.15 V budget at the NMOS shifter's top node is not reached (88-91 mV), a budget and no row of the specification, listed with the other budgets in README.md; M5C's own Vdsat is not printed |
| DR-6 | A fixed shift lets D1 leave saturation | terr at 2 uA on ff_hot and every corner; terr.sp prints VDS - Vdsat of M1 and M2 (NMOS and PMOS) at 2 and 50 uA | NMOS margins 55-197 mV (least: M2 at 50 uA, tt, 55.0 mV; ff_hot 56.7 mV), PMOS 84-197 mV (least: M1 at 2 uA, ss_hot); terr at 2 uA within -0.07 to +0.15% (full run) | closed (every margin >= 50 mV); the NMOS one is thin at 50 uA |
| DR-7 | Noise floor of the mirrors | noise bench (differential, tt), printing the white part and the density at 1 kHz and 13 MHz; dynamic range from the model | 213.3 uV over 1 kHz-30 MHz (white part alone 219.5 uV), 280 nV/rtHz at 1 kHz, 40.1 nV/rtHz at 13 MHz; dynamic range 52.5 dB (model) (full run) | open: the noise row is missed (signoff/pending); the stretch row of 56 dB too |
| DR-8 | PMOS (and NMOS) mismatch margin | terr_mc_n and terr_mc_p, 50 seeded samples | terr_mc_n 2.42% tt (full run), 2.58% ss_cold, 2.12% ss_hot, 2.16% ff_hot; terr_mc_p 2.78% tt (full run), 2.94% ss_cold, 2.53% ss_hot, 2.51% ff_hot (sim C) | closed; terr_mc_p at ss_cold has 0.07 points of margin |

## Cases of the second review of the plan

| id | case | shortest run | finding | status |
|---|---|---|---|---|
| C2-1 | Test mode with ITB = 0: the idle side's mirrors do not turn off, and their current corrupts the 2 uA reading at the pad | tm bench (2, 20, 50 uA, every corner; the probe is the read side's chain alone, under the same 100 MOhm tester termination as the pad) and each mirror's idle leak with IN = 0 (docs/failures.md) | The case held, with another cause than the K start-up: the PMOS mirror's fixed shift never collapsed (idle leak 123 nA tt, 587 nA ff_hot: tm_terr -6.3 to -49 points) and the NMOS mirror's fixed shift kept G1 at 0.37 V (62-88 nA). Fixed at the cause: the NMOS shift tracks the input with a ~30 nA floor, the PMOS mirror's idle gate opens its fixed sinks (docs/failures.md). Now tm_terr -0.111 pts worst (ff_hot), -0.060 tt (full run). No side select was needed | fixed |

## Cases of the review of the landed cell (C3-n)

A review of the cell as first signed on the schematic (reading the cells, benches and
measurement code, and simulating the benches beyond CI) found C3-1 to C3-10. Figures name their
run: **sim C** is `signoff sim signoff/isemo.toml BENCH --corner C` (or
`signoff/isemo_crossings.toml` for a crossing), with the two drawn mirrors extracted unless
marked schematic (`--schematic`); **by hand** is a scratch ngspice deck on signoff's corner
header. **CI run** is the whole `signoff run` of each configuration in the clean-clone CI run
of commit 06b5f44 (cells and benches as committed here).

| id | case | severity | fix, or the reason for none | covered by | measured figure | status |
|---|---|---|---|---|---|---|
| C3-1 | sf: excess phase 20.6 deg, NMOS OUT2 +1.57% at 2 uA: the NMOS shift lets D1 fall out of saturation when the n and p thresholds move apart | high (a process crossing misses two rows) | not mended: D1 = VGS1 + VGS(lvt down) - VSG(pfet up) counts the n threshold twice and the p once; three attempts (matched pfet sources, loop gain by L 3 on bb, up-follower density) each broke another row (docs/failures.md, NMOS mirror) | rows excess_phase and terr of signoff/isemo_crossings.toml at sf; terr.sp prints dsat_m1n_mv | excess phase 22.49 deg, terr +1.737% at 2 uA (CI run, crossings, extracted); 20.4 deg and +1.74% on the schematic (sim sf) | open, on signoff/pending |
| C3-2 | ff, 1.71 V, 85 C: Rout 5.0 MOhm at 1.2 V; the PMOS X 0.50 V below VDD | high | the PMOS shift's fixed part from a VSG(p) - VGS(lvt) reference, longer R1/R2 units, U units at L 2 (docs/failures.md, PMOS mirror) | row rout of signoff/isemo_crossings.toml at ff_hot_lv | 46.9 MOhm (CI run, crossings, extracted), 48.8 MOhm (sim ff_hot_lv, schematic); X 0.36-0.46 V below VDD at 20 uA over ten corners (by hand, schematic) | fixed |
| C3-3 | ss, 1.71 V, 0 C, passives low: THD -43.7 dBc, nearly all HD3 | high | an undegenerated copy of the pair (0.77 uA tail) crossed into DA/DB cancels the cubic term; R_deg, C_lead and followers retuned (docs/failures.md, V-I) | row thd at every corner and crossing | -46.52 dBc at ss_cold_lp, -46.74 at ss_cold, -52.21 at tt (CI run, extracted mirrors) | fixed |
| C3-4 | the stability figure hides its cause (C_lead's lead in normal mode; a mirror loop in test mode) | medium | run 1 kept as it is; run 2 judged against its own settled change; benches/stab_loops.py prints each IAFCM loop's phase margin, broken by a Tian probe that keeps the DC point (normal and test mode) | stab bench, every corner | phase margins at tt: PMOS D1-G1 35.5 deg (33.0 worst, ss_hot), NMOS D1-G1 56.3, NMOS K 43.4 (39.1 worst, ss_cold), PMOS K 83.9 (the probe copies are schematic); run 1 38-57%, run 2 20,841-30,611% (settled change 1-3 nA), test mode 14-32% (CI run) | covered; the stability row stays open |
| C3-5 | Gm is not flat: the 10 MHz phase is met by C_lead's magnitude peak | medium | not mended: four attempts (follower current, C_lead, the Zobel's Cd, Cd with C_lead) recorded in docs/failures.md, NMOS mirror; Cd 7 x 7 with C_lead 15 x 15 flattens the magnitude of Gm to 10 MHz but raises the peak beyond, not taken before its step and loop margins are run; the gm bench prints the flatness | gm bench (gm_ratio_10m/20m/30m, gm_peak_us, gm_peak_mhz), every corner | 1.072 / 1.320 / 1.566 at 10/20/30 MHz, peak 187.8 uS at 52.1 MHz (tt); 1.131 at 10 MHz on ss_hot (CI run, extracted mirrors) | open (review:C3-5 on signoff/pending) |
| C3-6 | the noise figure is referred by a gain that peaks | medium | the noise bench also prints the figure referred by the 1 MHz Gm and the split by block (isemo.measure noise-split) | noise bench at tt | 211.3 uV (row), 278.0 uV by the 1 MHz Gm; NMOS mirrors 64.8% of the noise power, PMOS mirrors 8.9%, pair 7.9%, R_deg 11.2%, followers 6.3% (CI run, extracted mirrors) | covered; the noise row stays open |
| C3-7 | tm_rout read one chord around its own .ac point | high | chords 0.5/0.6, 0.8/0.9, 1.1/1.2 V on both pads, each against the .ac value at its midpoint; each chord a line fitted to an 11-point DC sweep, points whose operating point did not converge left out (docs/failures.md, Benches) | row tm_rout, every corner | ss_hot -13.5% (0.5/0.6 V) and -9.1% (1.1/1.2 V); ss_cold -3.5% worst, tt -0.58%, ff_hot -1.90% (CI run of commit 122073c, extracted mirrors); on the schematic the PMOS mend took ss_cold 1.1/1.2 V from -15.6% to -4.3% | open at ss_hot (signoff/pending) |
| C3-8 | tm_terr read side A only | medium | side B read too (ITB driven, ITA = 0): both pads at 2, 20, 50 uA, 12 values | row tm_terr, every corner | -0.112 points worst (ff_hot), -0.061 tt (CI run, extracted mirrors) | fixed |
| C3-9 | absolute kit paths, a citation of a file not in the tree, no banners, design history in the cells | low | decks and the top level find the kit under $PDK_ROOT; the citation replaced by the tm bench's drop figures; ruled banners on every cell and deck; history moved to docs/failures.md | reading the files; each edited deck run at tt (gm, idd, psr, thd, tm) with unchanged netlists | gm, idd and psr decks gave byte-identical run.sp before and after the comment edits | fixed |
| C3-10 | ss, 1.89 V, 0 C: start-up read 30 us from trapezoidal ringing of the supply current | medium | gear integration in benches/startup.sp | row startup at every corner and crossing | 4.01 us worst (ss_cold), 2.72 us at ss_cold_hv (CI run, extracted mirrors) | fixed |
| C3-11 | the whole-cell benches simulated a hand-wired isemo_tmctl of kit gates (nand2, inv, four buf_2) while the flow hardened rtl/isemo_tmctl.sv: nothing showed the two the same logic | medium | cells/isemo_tmctl.spice is now generated by flow/netlist.py from the flow's routed netlist (an and2_1, a nand2_1, six clkdlybuf4s15_1 buffers), with the TM pull-down added; `make tmctl` rebuilds it from the RTL and the sign-off's [[rebuilt]] check fails if the committed cell differs | rebuilt check of signoff/isemo.toml; tests/test_netlist.py (a known netlist, nine inputs that must fail); every whole-cell bench runs the generated cell | tm bench at tt on the generated cell: tm_terr -0.061 points, tm_rout -0.58%, both equal to the CI run of commit 122073c with the hand-wired cell; stab at tt: run 3 (test-mode step) 26.9% and 16.7% on the two pads, run 1 52.1% and 43.7% (sim tt) | fixed |
| C3-12 | the model's noise (252.9 uV, dynamic range 52.44 dB) was not held to the transistors' .noise (211.3 uV) | medium | two causes found and mended in isemo/model.py: (1) each side's mirror output noise was referred by the low-frequency Gm, while the noise bench refers each frequency by the cell's gain 2 T(f) g(f); the mirrors' T(f) acts on signal and noise alike and drops out, the V-I's g(f) (1.34x by 25 MHz, C_lead's lead) lifts the signal only, so the mirror noise referred to its own input is now divided by g(f); (2) the mirror chain's noise run was biased at 20 uA, not at the V-I's side current at zero input (16.1 uA ss_cold, 25.6 uA ff_hot). The model bench now runs the noise deck at the same corner and prints vn_transistor_uv and vn_diff_pct; it also runs the thd deck at the corner's own supply (a `.param vdd=1.8` of the reused deck had held it at 1.8 V) | row model_noise of signoff/isemo.toml (the project's own: model minus transistors within +-3% at tt); tests/test_model.py (the referral by g(f) with a known answer, the quiescent current, bad input) | model minus transistors -0.47% tt, -0.41% ss_cold, -1.27% ss_hot, -0.81% ff_hot (model bench at each corner, schematic mirrors, sim C; before the mend +16.8% tt, +7.8% to +26.5% over the corners); per block at tt the V-I term 108.8 uV in both, the mirrors 179.4 (model) against 183.3 uV (cell); left out of the model: the source leads and switches, 0.26% of the noise power. The noise deck's vn_uv is 1.2-1.3% below the integral of its own density (ngspice's inoise_total when the gain rises across the band); against that integral the model is -1.7% to -2.5% | fixed; the dynamic-range stretch row is still missed (section 9 of docs/datasheet.md) |
