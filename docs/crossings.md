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
f09cbf2: the start-up bench's transients from 0 V with no node preset): verdict SIGNOFF OPEN, the
misses (bold) on signoff/pending.
Gm at 1 MHz, excess phase at 10 MHz and gm_flat (|Gm| over its 1 MHz value to 100 MHz) from
benches/gm.sp; THD from benches/thd.sp; Rout the least of the 16 pad readings (each pad at 0.5,
0.85 and 1.2 V with the other held, and both pads in antiphase at five pairs) of benches/rout.sp;
terr the range over both mirrors and outputs, 2 to 50 uA, the least D1 margin (both mirrors) and
the least top-node headroom (NMOS shifters) of benches/terr.sp; start-up the longest of the
settling times of benches/startup.sp (supplies ramped from 0 V, no node preset), each judged
against the working operating point of the same netlist and crossing, and late the supply current 100 us after a 1 us ramp against that
op's; release the longest time for the supply current to return within 2% of the op's after
one mirror is let go from its dead state (benches/release.py, each of the four mirrors).

| crossing | Gm uS (75-125) | phase deg (+-12) | gm_flat (<= 1.10) | THD dBc (<= -44) | Rout MOhm, least (>= 20) | terr % (+-0.5) | D1 margin mV (>= 50) | top headroom mV (>= 150) | start-up us (<= 20) | late % (+-2) | release us (<= 20) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | 99.82 | 8.27 | **1.658** | -50.13 | **-6874.4** | -0.089 to 0.015 | 104.6 | 284 | 2.32 | 0.000 | 7.27 |
| fs | 99.57 | 9.07 | **1.605** | -50.10 | 228.5 | -0.107 to 0.170 | 52.0 | 385 | 1.75 | 0.000 | 3.79 |
| ff_hot_lv | 109.10 | 10.05 | **1.578** | -53.44 | **-473.0** | -0.067 to 0.061 | 104.4 | 290 | 1.86 | -0.000 | 7.98 |
| ff_cold_lv | 115.53 | 7.79 | **1.614** | -47.92 | 112.4 | -0.096 to 0.014 | 87.2 | 269 | 2.77 | 0.000 | 8.65 |
| ss_cold_lp | 118.09 | 9.61 | **1.601** | -46.26 | 227.5 | -0.149 to 0.007 | 88.9 | 188 | 2.87 | 0.000 | 4.68 |
| ff_hot_hp | 84.16 | 10.63 | **1.655** | -52.91 | **-1293.9** | -0.027 to 0.136 | 50.9 | 502 | 0.91 | -0.000 | 6.97 |
| ss_cold_hv | 91.09 | 10.18 | **1.645** | -47.36 | 374.3 | -0.138 to 0.053 | 62.8 | 404 | 2.54 | 0.000 | 5.17 |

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
  ff_hot_hp (both pads at 0.5 V; M3 at the edge of saturation) and gm_flat is missed at every
  crossing; both are on signoff/pending. The excess phase at ff_hot_hp (12.49 deg, the drawn
  shifter nodes' lag, review case C4-26) is met since the NMOS mirror's shifter rows were
  regrouped (10.63 deg).
- **The NMOS mirrors' dead state at ff, 1.71 V, 0 C** (review F-2): a crossing of its own,
  ff_cold_lv, with the rows startup_late and startup_release at every crossing; mended in both
  mirrors (docs/failures.md, "Dead states of the mirrors after power-up"): start-up 2.77 us,
  release 8.65 us there.
