# Design review table

The findings DR-1 to DR-8 of the plan's review (one round, before any circuit), and the cases
of a second review of the plan (C2-n), each with the bench or test that covers it in this
project, the figure it measured, and its status. Every figure is from the schematic (no layout
is drawn yet) and names its run: **full run** is the last whole `signoff run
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
| DR-5 | Loop and shifter stacks at 50 uA and 1.71 V | terr at 50 uA on ss_cold and ss_hot; terr.sp prints K_n, K_p, the NMOS shifter's top node (t1_top_mv = VDD - t1) and the PMOS mirror gate | terr at 50 uA: -0.171% worst (ss_cold); K_p 0.22 V at 50 uA ss_cold (lowest), 0.39 V ss_hot; t1 sits 90.7 mV (ss_cold) and 88.3 mV (ss_hot) below VDD at 50 uA (full run) | open: terr holds, but the plan's 0.15 V margin at the NMOS shifter's top node is not met (signoff/pending, review:DR-5); M5C's own Vdsat is not printed |
| DR-6 | A fixed shift lets D1 leave saturation | terr at 2 uA on ff_hot and every corner; terr.sp prints VDS - Vdsat of M1 and M2 (NMOS and PMOS) at 2 and 50 uA | NMOS margins 55-197 mV (least: M2 at 50 uA, tt, 55.0 mV; ff_hot 56.7 mV), PMOS 84-197 mV (least: M1 at 2 uA, ss_hot); terr at 2 uA within -0.07 to +0.15% (full run) | closed (every margin >= 50 mV); the NMOS one is thin at 50 uA |
| DR-7 | Noise floor of the mirrors | noise bench (differential, tt), printing the white part and the density at 1 kHz and 13 MHz; dynamic range from the model | 213.3 uV over 1 kHz-30 MHz (white part alone 219.5 uV), 280 nV/rtHz at 1 kHz, 40.1 nV/rtHz at 13 MHz; dynamic range 52.5 dB (model) (full run) | open: the noise row is missed (signoff/pending); the stretch row of 56 dB too |
| DR-8 | PMOS (and NMOS) mismatch margin | terr_mc_n and terr_mc_p, 50 seeded samples | terr_mc_n 2.42% tt (full run), 2.58% ss_cold, 2.12% ss_hot, 2.16% ff_hot; terr_mc_p 2.78% tt (full run), 2.94% ss_cold, 2.53% ss_hot, 2.51% ff_hot (sim C) | closed; terr_mc_p at ss_cold has 0.07 points of margin |

## Cases of the second review of the plan

| id | case | shortest run | finding | status |
|---|---|---|---|---|
| C2-1 | Test mode with ITB = 0: the idle side's mirrors do not turn off, and their current corrupts the 2 uA reading at the pad | tm bench (2, 20, 50 uA, every corner; the probe is the read side's chain alone, under the same 100 MOhm tester termination as the pad) and each mirror's idle leak with IN = 0 (docs/failures.md) | The case held, with another cause than the K start-up: the PMOS mirror's fixed shift never collapsed (idle leak 123 nA tt, 587 nA ff_hot: tm_terr -6.3 to -49 points) and the NMOS mirror's fixed shift kept G1 at 0.37 V (62-88 nA). Fixed at the cause: the NMOS shift tracks the input with a ~30 nA floor, the PMOS mirror's idle gate opens its fixed sinks (docs/failures.md). Now tm_terr -0.111 pts worst (ff_hot), -0.060 tt (full run). No side select was needed | fixed |

