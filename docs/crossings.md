# Crossings

The specification's ranges (process, 1.71-1.89 V, 0-85 C, passives) allow corners that the four
sign-off corners of signoff/isemo.limits.toml (tt; ss_cold; ss_hot; ff_hot) do not visit:
the n and p devices apart, fast and hot at low supply, and passives against the transistors.
signoff/isemo_crossings.toml runs the short whole-cell benches once at each of these seven and
judges them by the specification's limits (the same figures as signoff/isemo.toml's rows; this
configuration includes no limits file, so none of the sign-off corners is added here).

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| sf | sf | 1.80 V | 27 C | nominal |
| fs | fs | 1.80 V | 27 C | nominal |
| ff_hot_lv | ff | 1.71 V | 85 C | low |
| ff_cold_lv | ff | 1.71 V | 0 C | low |
| ss_cold_lp | ss | 1.71 V | 0 C | low |
| ff_hot_hp | ff | 1.89 V | 85 C | high |
| ss_cold_hv | ss | 1.89 V | 0 C | high |

Command: `make crossings`, that is

    make layout
    signoff run signoff/isemo_crossings.toml -j 4 --out build/crossings

(`make crossings CROSSINGS_JOBS=N` for another number of cores). CI runs the same configuration
among the others (`make test`), so every crossing stays a row.

## Figures (the two drawn mirrors extracted, the other blocks schematic)

From `signoff run signoff/isemo_crossings.toml` in the clean-clone CI run of 2026-12-26 (commit
8c9e36c, the reworked output stages): verdict SIGNOFF OPEN, the misses on signoff/pending
(bold). Gm at 1 MHz, excess phase at 10 MHz and gm_flat (|Gm| over its 1 MHz value to 100 MHz)
from benches/gm.sp; THD from benches/thd.sp; Rout the least of the 16 pad readings (each pad at
0.5, 0.85 and 1.2 V with the other held, and both pads in antiphase at five pairs) of
benches/rout.sp; terr the range over both mirrors and outputs, 2 to 50 uA, the least D1 margin
(both mirrors) and the least top-node headroom (NMOS shifters) of benches/terr.sp; start-up the
longest of the settling times of benches/startup.sp.

| crossing | Gm uS (75-125) | phase deg (+-12) | gm_flat (<= 1.10) | THD dBc (<= -44) | Rout MOhm, least (>= 20) | terr % (+-0.5) | D1 margin mV (>= 50) | top headroom mV (>= 150) | start-up us (<= 20) |
|---|---|---|---|---|---|---|---|---|---|
| sf | 99.88 | 9.86 | **1.699** | -50.19 | **-6874.4** | -0.089 to 0.015 | 104.6 | 284 | 0.00 |
| fs | 99.63 | 10.59 | **1.639** | -50.14 | 228.5 | -0.107 to 0.170 | 52.0 | 385 | 2.85 |
| ff_hot_lv | 109.15 | 11.55 | **1.614** | -53.47 | **-473.0** | -0.067 to 0.061 | 104.4 | 290 | 0.00 |
| ss_cold_lp | 118.14 | 10.99 | **1.636** | -46.28 | 227.5 | -0.149 to 0.007 | 88.9 | 188 | 3.28 |
| ff_hot_hp | 84.23 | **12.49** | **1.690** | -52.91 | **-1293.9** | -0.027 to 0.136 | 50.9 | 502 | 15.98 |
| ss_cold_hv | 91.17 | 11.96 | **1.673** | -47.37 | 374.3 | -0.138 to 0.053 | 62.8 | 404 | 3.79 |

## What the crossings found, and what became of it

The first run of the crossings (schematic, the cells before this round's mends) found three
misses: excess phase 20.6 deg and NMOS OUT2 +1.57% at 2 uA at sf; Rout 5.0 MOhm at 1.2 V at
ff_hot_lv; THD -43.7 dBc at ss_cold_lp. A later schematic run added terr +0.82% at 2 uA at fs
(the PMOS mirror). Each stays a row above.

- **THD at ss_cold_lp**: mended in isemo_vi (an undegenerated copy of the pair cancels HD3):
  -46.52 dBc. docs/failures.md, V-I converter.
- **Rout at ff_hot_lv and terr at fs**: mended in isemo_mirp (the shift's fixed part from a
  VSG(p) - VGS(lvt) reference, U units at L 2): 46.9 MOhm, 0.188%. docs/failures.md, PMOS mirror.
- **Excess phase and terr at sf**: mended by the reworked NMOS shift (a threshold trim,
  docs/mirror-plan.md and docs/failures.md, "Output stages, second round"): terr -0.089 to
  0.015 %, excess phase 9.86 deg, D1 105 mV or more above M1's Vdsat (22.49 deg and 1.737 %
  before).
- **Found by the rework's run**: the antiphase Rout reads negative at sf, ff_hot_lv and
  ff_hot_hp (both pads at 0.5 V; M3 at the edge of saturation), the excess phase at ff_hot_hp is
  12.49 deg (the drawn shifter nodes' lag, review case C4-26), and gm_flat is missed at every
  crossing. All three are on signoff/pending.
