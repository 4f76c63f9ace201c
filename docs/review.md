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
| DR-3 | Each IAFCM's loop can stay dead after power-up | startup bench: 10 us, 1 ms and 1 us supply ramps, each judged against the working operating point of the same netlist and corner (an op that holds a mirror dead fails the bench); release bench: each of the four mirrors held in its dead state and let go; every corner and crossing | start-up from 0 V with no node preset 3.84 us worst over the corners (ss_cold), 2.87 us over the crossings (ss_cold_lp); supply current 100 us after a 1 us ramp within 0.001 % of the op's; release 8.50 us worst over the corners (ff_hot), 8.65 us over the crossings (ff_cold_lv) (CI run of f09cbf2) | closed |
| DR-4 | Level-shift loop: damping against phase and current | stab bench in normal mode (input step; load reference step) and test mode (tester step); gm bench phase at 10 MHz on ss_hot; idd | overshoot 36.1-53.5% normal mode (input step), 5.9-28.3% test mode (worst ss_cold / ff_hot); excess phase 10.0 deg at ss_hot, 7.5-10.0 deg over the corners; idd 0.432 mA tt (full run) | open: the stability row is missed (signoff/pending); the normal-mode figure includes C_lead's phase advance (docs/failures.md) |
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
| C3-4 | the stability figure hides its cause (C_lead's phase advance in normal mode; a mirror loop in test mode) | medium | run 1 kept as it is; run 2 judged against its own settled change; benches/stab_loops.py prints each IAFCM loop's phase margin, broken by a Tian probe that keeps the DC point (normal and test mode) | stab bench, every corner | phase margins at tt: PMOS D1-G1 35.5 deg (33.0 worst, ss_hot), NMOS D1-G1 56.3, NMOS K 43.4 (39.1 worst, ss_cold), PMOS K 83.9 (the probe copies are schematic); run 1 38-57%, run 2 20,841-30,611% (settled change 1-3 nA), test mode 14-32% (CI run) | covered; the stability row stays open |
| C3-5 | Gm is not flat: the 10 MHz phase is met by C_lead's magnitude peak | medium | not mended: four attempts (follower current, C_lead, the Zobel's Cd, Cd with C_lead) recorded in docs/failures.md, NMOS mirror; Cd 7 x 7 with C_lead 15 x 15 flattens the magnitude of Gm to 10 MHz but raises the peak beyond, not taken before its step and loop margins are run; the gm bench prints the flatness | gm bench (gm_ratio_10m/20m/30m, gm_peak_us, gm_peak_mhz), every corner | 1.072 / 1.320 / 1.566 at 10/20/30 MHz, peak 187.8 uS at 52.1 MHz (tt); 1.131 at 10 MHz on ss_hot (CI run, extracted mirrors) | open (review:C3-5 on signoff/pending) |
| C3-6 | the noise figure is referred by a gain that peaks | medium | the noise bench also prints the figure referred by the 1 MHz Gm and the split by block (isemo.measure noise-split) | noise bench at tt | 211.3 uV (row), 278.0 uV by the 1 MHz Gm; NMOS mirrors 64.8% of the noise power, PMOS mirrors 8.9%, pair 7.9%, R_deg 11.2%, followers 6.3% (CI run, extracted mirrors) | covered; the noise row stays open |
| C3-7 | tm_rout read one chord around its own .ac point | high | chords 0.5/0.6, 0.8/0.9, 1.1/1.2 V on both pads, each against the .ac value at its midpoint; each chord a line fitted to an 11-point DC sweep, points whose operating point did not converge left out (docs/failures.md, Benches) | row tm_rout, every corner | ss_hot -13.5% (0.5/0.6 V) and -9.1% (1.1/1.2 V); ss_cold -3.5% worst, tt -0.58%, ff_hot -1.90% (CI run of commit 122073c, extracted mirrors); on the schematic the PMOS mend took ss_cold 1.1/1.2 V from -15.6% to -4.3% | open at ss_hot (signoff/pending) |
| C3-8 | tm_terr read side A only | medium | side B read too (ITB driven, ITA = 0): both pads at 2, 20, 50 uA, 12 values | row tm_terr, every corner | -0.112 points worst (ff_hot), -0.061 tt (CI run, extracted mirrors) | fixed |
| C3-9 | absolute kit paths, a citation of a file not in the tree, no banners, design history in the cells | low | decks and the top level find the kit under $PDK_ROOT; the citation replaced by the tm bench's drop figures; ruled banners on every cell and deck; history moved to docs/failures.md | reading the files; each edited deck run at tt (gm, idd, psr, thd, tm) with unchanged netlists | gm, idd and psr decks gave byte-identical run.sp before and after the comment edits | fixed |
| C3-10 | ss, 1.89 V, 0 C: start-up read 30 us from trapezoidal ringing of the supply current | medium | gear integration in benches/startup.sp | row startup at every corner and crossing | 3.84 us worst (ss_cold), 2.54 us at ss_cold_hv (CI run of f09cbf2, extracted mirrors) | fixed |
| C3-11 | the whole-cell benches simulated a hand-wired isemo_tmctl of kit gates (nand2, inv, four buf_2) while the flow hardened rtl/isemo_tmctl.sv: nothing showed the two the same logic | medium | cells/isemo_tmctl.spice is now generated by flow/netlist.py from the flow's routed netlist (an and2_1, a nand2_1, six clkdlybuf4s15_1 buffers), with the TM pull-down added; `make tmctl` rebuilds it from the RTL and the sign-off's [[rebuilt]] check fails if the committed cell differs | rebuilt check of signoff/isemo.toml; tests/test_netlist.py (a known netlist, nine inputs that must fail); every whole-cell bench runs the generated cell | tm bench at tt on the generated cell: tm_terr -0.061 points, tm_rout -0.58%, both equal to the CI run of commit 122073c with the hand-wired cell; stab at tt: run 3 (test-mode step) 26.9% and 16.7% on the two pads, run 1 52.1% and 43.7% (sim tt) | fixed |
| C3-12 | the model's noise (252.9 uV, dynamic range 52.44 dB) was not held to the transistors' .noise (211.3 uV) | medium | two causes found and mended in isemo/model.py: (1) each side's mirror output noise was referred by the low-frequency Gm, while the noise bench refers each frequency by the cell's gain 2 T(f) g(f); the mirrors' T(f) acts on signal and noise alike and drops out, the V-I's g(f) (1.34x by 25 MHz, C_lead's phase advance) lifts the signal only, so the mirror noise referred to its own input is now divided by g(f); (2) the mirror chain's noise run was biased at 20 uA, not at the V-I's side current at zero input (16.1 uA ss_cold, 25.6 uA ff_hot). The model bench now runs the noise deck at the same corner and prints vn_transistor_uv and vn_diff_pct; it also runs the thd deck at the corner's own supply (a `.param vdd=1.8` of the reused deck had held it at 1.8 V) | row model_noise of signoff/isemo.toml (the project's own: model minus transistors within +-3% at tt); tests/test_model.py (the referral by g(f) with a known answer, the quiescent current, bad input) | model minus transistors -0.47% tt, -0.41% ss_cold, -1.27% ss_hot, -0.81% ff_hot (model bench at each corner, schematic mirrors, sim C; before the mend +16.8% tt, +7.8% to +26.5% over the corners); per block at tt the V-I term 108.8 uV in both, the mirrors 179.4 (model) against 183.3 uV (cell); left out of the model: the source's series resistors and switches, 0.26% of the noise power. The noise deck's vn_uv is 1.2-1.3% below the integral of its own density (ngspice's inoise_total when the gain rises across the band); against that integral the model is -1.7% to -2.5% | fixed; the dynamic-range stretch row is still missed (section 9 of docs/datasheet.md) |

## Cases of the review of the reworked output stages (C4-n)

C4-1 to C4-9 are the cases that a review of the landed cell found (its figures are in the
first column); C4-10 to C4-25 are the cases of the review of the rework's plan
(docs/mirror-plan.md), worked through the plan and its first netlist before the circuits were
changed. Figures name their run: **CI run** is the whole `signoff run` of each configuration in
the clean-clone CI run of commit 8c9e36c (the two mirrors extracted, the other blocks schematic);
**sim C** is `signoff sim signoff/isemo.toml BENCH --corner C --schematic`; **chain** is the NMOS
mirror feeding the PMOS mirror alone (ideal bias fixture, loops broken as benches/stab_loops.py
breaks them), schematic; **review** marks the reviewer's own scratch runs (schematic).

| id | case | severity | fix, or the reason for none | covered by | measured figure | status |
|---|---|---|---|---|---|---|
| C4-1 | each output's resistance with the other driven in antiphase: 11.9 MOhm tt, 1.38 MOhm ss_hot at 0.5 V (landed) | high | OUT2's own regulation loop (X2-side shifter copy, M5K2, M5E2, M5C2; C_K on K2); the residue where M3 leaves saturation is the tm_rout/X case C4-4 | rout bench, 10 antiphase readings as rout_mohm, every corner and crossing | single-ended 376-2560 MOhm and every antiphase pair positive at tt (sim tt, extracted, make main); antiphase at 0.5 V: -1974 MOhm ss_cold, -261 ss_hot, -385 ff_hot (CI run; the row has no value, the ss_cold run timed out); crossings: -6874 MOhm at sf, -1294 at ff_hot_hp (CI run) | open (signoff/pending) |
| C4-2 | \|Gm\| 1.70-1.95x its 1 MHz value near 40-56 MHz | medium | each loop damped at its own node (C_K, C_K2, Zobels on both inputs); C_lead resized against the locked 10 MHz row; a flat Gm was not reached (docs/failures.md: Cd 14, units at L 3, C_lead 21-32) | gm bench, gm_flat row of signoff/isemo.toml and isemo_crossings.toml | 1.64-1.67x over the corners, 1.61-1.70x over the crossings (CI run) | open (signoff/pending) |
| C4-3 | loop margins 34-52 deg, probes from the schematic at 20 uA | high | C_K on K and K2, Zobels on both mirrors' inputs; benches/stab_loops.py builds its probes from the run's own netlist (extracted in CI), every loop at 2, 20 and 50 uA in test mode and in normal mode, row loop_pm (>= 60 deg) | stab bench, loop_pm, every corner | 80 values over the corners, 19 under 60 deg: NMOS D1-G1 (least 50.5 deg at ff_hot), NMOS K at 2 uA in test mode (53.5 deg), K2 (57.9); PMOS D1-G1 66.4-70.2 deg, PMOS K >= 80.5 (CI run, extracted mirrors) | open (signoff/pending) |
| C4-4 | NMOS D1 follows 2 VTn - \|VTp\| (sf: M1 in triode; ss_hot: tm_rout -13.5 %; top node 88-91 mV below VDD) | high | threshold trim of the three shifts (Iref = (VSG(p) - 2 VGS(lvt))/R2 against I0 from the bias, through Rs), down followers in isolated p-wells; the fixed follower current that the positive loop through bb needs is switched off on an idle side | terr bench rows terr_d1_margin and terr_top_headroom (every corner and crossing); crossings sf, fs; tm at ss_hot | D1 - Vdsat1 (both mirrors) 66-150 mV over the corners, 51-196 mV over the crossings; top nodes >= 188 mV below VDD; terr at sf -0.089..+0.015 % (was +1.737 %), excess phase at sf 9.86 deg (was 22.49); tm_rout -16.3 % at ss_hot, -12.6 % at ff_hot (CI run) | closed at sf and fs; tm_rout open (signoff/pending) |
| C4-5 | stability run 2 read a 1-3 nA settled change | medium | run 2 is now both pads stepped 50 mV in 1 ns in test mode, judged by each mirror's X ringing (second extremum over the first against X's settled value); without C_K (scratch copy with xck, xck2 and the PMOS xck removed) it reads 34.4 % at tt and 32.7 % at ss_hot, with them 1.63 % and 1.67 % (sim tt, sim ss_hot); K2's loop does not show in run 2 (only loop_pm sees it) | stab bench, stability row | extracted: run 2 NMOS X 11.1-14.2 %, PMOS X under 0.1 %; run 3 up to 16.7 % (ff_hot); run 1 47.5-50.8 % (CI run): the drawn K loop is less damped than the schematic's | the figure closed (it sees an undamped loop); the stability row open (signoff/pending) |
| C4-6 | no row sees a circuit fault move a model figure | medium | row model_gm (model.gm_us 90-110 uS, tt); the R_deg fault names it | faults check of signoff/isemo.toml | model.gm_us 57.2 uS with the fault, 99.9 without (sim tt); the CI run: vi_rdeg_narrow caught by model_gm | closed |
| C4-7 | matched units cancel a linear gradient only and lack equal neighbours | medium | both mirrors redrawn: NMOS matched units as 30 half-width fingers in a 5 x 6 common-centroid map, PMOS as whole units in a 3 x 4 map (half fingers raised mirp_terr at ff_hot from 0.23 % to 0.58 %); every finger with a tap on one side and a finger on the other, a dummy and a tap at each row end, a dummy row above and below | layout scripts, the two analog configurations, terr_mc_n and terr_mc_p | terr_mc_n 2.30 %, terr_mc_p 2.27 % (tt, 50 samples, CI run); mirn_terr -0.088 % worst, mirp_terr -0.195 % worst (CI run, isemo_mirn and isemo_mirp SIGNOFF PASS) | closed |
| C4-8 | layout/isemo_mirp.py's docstring: 32 R2 units, W 2.5 L 1, a pattern matching nothing | low | docstring rewritten from what the script draws (25 R2 units, the W 2.5 L 2 unit, every pattern checked against a device) | reading the file | - | closed |
| C4-9 | `make setup main` on a fresh clone stopped: no GDS | low | `main` depends on `layout` and `tmctl` | `make setup main` on a fresh clone with an empty HOME | `make setup main` in a fresh clone of commit 1c310fd with an empty HOME: every bench ran at tt, rows missed in gm, noise and stab (as signoff/pending), exit 0 |  closed |
| C4-10 | PMOS D1-G1 loop under 60 deg at every corner and current (review: 33-51 deg) | high | Zobel on the PMOS input (7 x 7 um MIM, res_high_po l 12 to VDD), C1 kept | chain; stab_loops | 64-73 deg (chain, tt, ss_hot, ss_cold, ff_hot, 2-50 uA); P80 values over the corners, 19 under 60 deg: NMOS D1-G1 (least 50.5 deg at ff_hot), NMOS K at 2 uA in test mode (53.5 deg), K2 (57.9); PMOS D1-G1 66.4-70.2 deg, PMOS K >= 80.5 (CI run, extracted mirrors) | closed |
| C4-11 | C1 alone tops out near 45 deg | high | not used: the Zobel of C4-10 | chain (review) | 45.4 deg at best with C1 15 x 15 (review) | closed by C4-10 |
| C4-12 | K, K2, NMOS D1-G1, PMOS K met; stab_loops had no K2 probe | low | K2 probe added (broken at x2 wherever a gate sits on it) | stab_loops | K 76-84, K2 77-78 deg (sim tt, schematic); extracted: K 53.5 and K2 57.9 deg at 2 uA in test mode (CI run) | probe closed; the margins as C4-3 |
| C4-13 | antiphase resistance negative with K2: -5189 MOhm tt, -273 MOhm ss_hot at (0.5, 0.5) V | high | cause traced (docs/failures.md): with X at ~0.43 V at ss_hot, M3 leaves saturation at OUT = 0.5 V, K swings, M5A's drain follows K and bb moves G1 under both outputs; tried: the threshold trim (X lower), a tracking gate of its own for the shifters; left open | rout bench at every corner and crossing | as C4-1 | open (signoff/pending) |
| C4-14 | D1 window at the n-p crossings unchanged by K2 | high | the threshold trim (C4-4) | terr rows at sf and fs | terr_d1_margin 105-196 mV at sf, 52-111 at fs (CI run, crossings) | closed |
| C4-15 | the servo as planned falls short of its set point and adds noise | high | no servo: the static threshold trim instead | - | - | closed (not built) |
| C4-16 | an all-lvt shift keeps a whole VT in D1 | high | not built; the trim carries the VT content of a reference, as the review proposed, with gain Rs/R2 = 2 fitted on the corners | terr rows | as C4-4 | closed |
| C4-17 | shifter top over VDD - 150 mV at 50 uA before any degeneration | high | down followers in isolated p-wells tied to their sources (no body effect) | terr_top_headroom | terr_top_headroom >= 220 mV over the corners, >= 188 over the crossings (CI run; 88 mV before) | closed |
| C4-18 | degeneration (plan item 4) breaks the headroom and the phase | high | dropped | - | 194.3 uV noise, but the 50 uA stack collapses at ss_cold (review) | closed (not built) |
| C4-19 | no room for PMOS degeneration | high | dropped | - | G1 0.157 V at ss_cold, 50 uA (review) | closed (not built) |
| C4-20 | excess phase and a flat Gm cannot both be met with C_lead alone | high | not mended: as C4-2 | gm bench | as C4-2 | open |
| C4-21 | noise: 200 uV not reached without degeneration; 168 uV out of reach | high | 168 uV held as the stretch target (dynamic_range is a stretch row); the noise row stays open | noise bench | 205.5 uV (row), 301.6 uV referred by the 1 MHz Gm (CI run) | open (signoff/pending) |
| C4-22 | run 2 against X's own settled change is as blind as before | medium | run 2 rebuilt as in C4-5 | stab bench | as C4-5 | closed |
| C4-23 | idd with K2 and a servo near the limit | low | no servo; PMOS damping sinks 7 -> 4 once the Zobel damps the loop | idd bench | 0.479 mA at tt (CI run) | closed |
| C4-24 | K2 has no start-up of its own; startup bench does not print K2 | low | K2's current comes from bb, as K's; the startup bench prints K and K2 of each NMOS mirror at the operating point and refuses an op with either at its dead-state level; the release bench holds K2 at 0 V with G1 and K and lets them go | startup and release benches | K2 at the operating point 0.93-1.06 V over the corners; release 8.50 us worst over the corners (ff_hot), 8.65 us over the crossings (ff_cold_lv) (CI run of 9013aee) | closed |
| C4-25 | the array did not give every unit the same neighbours | medium | as C4-7 | layout scripts | - | closed |
| C4-26 | (found by the CI run of the rework) the drawn shifter nodes add ~5 deg of mirror lag: excess phase 16.78 deg at ss_hot, 13.84 at ss_cold, 12.49 at ff_hot_hp (extracted) against 9.5 at ss_hot on the schematic | high | in part: the NMOS mirror's shifter rows regrouped (layout/isemo_mirn.py) so that t1, t1b, t2, t2b, t3, t3b run only between the MIM and string row and the followers' shared channel (t1 139 -> 61 fF, t1b 88 -> 37); g1 (~104 fF, mostly inside the matched array) unchanged | gm bench, excess_phase row, every corner and crossing | excess phase 14.73 deg ss_hot, 11.97 ss_cold, 8.72 tt, 8.56 ff_hot; 10.63 worst over the crossings (CI run of 9013aee) | open at ss_hot (signoff/pending) |

C3-1 (the sf crossing) is closed by C4-4's trim: terr at sf -0.089..+0.015 %, excess phase 9.86
deg (CI run). C3-5 is now the gm_flat row (C4-2). The CI runs of the rework took 62 and 55 minutes
on 8 cores (the tm and rout benches at ss_cold, whose operating points fell back to ngspice's
transient solution, and the crossings at 36 minutes), over the 30 minutes aimed at.

## Findings of later reads and runs (F-n)

| id | finding | covered by | status |
|---|---|---|---|
| F-1 | Datasheet section 3 implied the thd row holds over the whole 0.5-1.2 V output window; it holds in the documented load, and misses at ss_cold with larger or higher output swings. | datasheet sections 3 and 4 (words only) | closed |
| F-2 | NMOS mirrors could stay dead after power-up (ff, 1.71 V, 0 C); the start-up bench judged each run against its own end. | startup against the working op; startup_late; startup_release; crossing ff_cold_lv | closed |
| F-3 | Under uic, the start-up bench's .nodeset values set the transients' initial condition: each power-up began with the mirrors running, so startup and startup_late timed none. | startup: a run fails unless its preset nodes start within 5 mV of 0 V | closed |
