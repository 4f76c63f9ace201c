# Crossings

The specification's ranges (process, 1.71-1.89 V, 0-85 C, passives) allow corners that the four
sign-off corners of signoff/isemo.limits.toml (tt; ss_cold; ss_hot; ff_hot) do not visit:
the n and p devices apart, fast and hot at low supply, and passives against the transistors.
signoff/isemo_crossings.toml runs the short whole-cell benches once at each of these six and
judges them by the specification's limits (the same figures as signoff/isemo.toml's rows; this
configuration includes no limits file, so none of the sign-off corners is added here).

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| sf | sf | 1.80 V | 27 C | nominal |
| fs | fs | 1.80 V | 27 C | nominal |
| ff_hot_lv | ff | 1.71 V | 85 C | low |
| ss_cold_lp | ss | 1.71 V | 0 C | low |
| ff_hot_hp | ff | 1.89 V | 85 C | high |
| ss_cold_hv | ss | 1.89 V | 0 C | high |

Command: `make crossings`, that is

    make layout
    signoff run signoff/isemo_crossings.toml -j 4 --out build/crossings

(`make crossings CROSSINGS_JOBS=N` for another number of cores). CI runs the same configuration
among the others (`make test`), so every crossing stays a row.

## Figures (the two drawn mirrors extracted, the other blocks schematic)

From `signoff run signoff/isemo_crossings.toml` in the clean-clone CI run of 2026-12-25 (commit
06b5f44, cells as committed there): verdict SIGNOFF OPEN, 4 of 6 rows met, the two misses on
signoff/pending. Gm at 1 MHz and excess phase at 10 MHz from benches/gm.sp; THD from
benches/thd.sp; Rout the least of the six pad readings (each output at 0.5, 0.85, 1.2 V) of
benches/rout.sp; terr the range over both mirrors and outputs, 2 to 50 uA, of benches/terr.sp;
start-up the longest of the four settling times (10 us and 1 ms ramps; supply current and both
outputs) of benches/startup.sp.

| crossing | Gm uS (75-125) | phase deg (+-12) | THD dBc (<= -44) | Rout MOhm (>= 20) | terr % (+-0.5) | start-up us (<= 20) |
|---|---|---|---|---|---|---|
| sf | 99.61 | **22.49** | -50.45 | 169.0 | **-0.398 to 1.737** | 1.78 |
| fs | 99.18 | 9.04 | -51.60 | 57.8 | -0.114 to 0.188 | 1.70 |
| ff_hot_lv | 109.36 | 11.44 | -55.92 | 46.9 | -0.086 to 0.114 | 0.27 |
| ss_cold_lp | 118.05 | 10.04 | -46.52 | 238.2 | -0.152 to 0.108 | 3.00 |
| ff_hot_hp | 83.89 | 9.67 | -57.58 | 166.6 | -0.050 to 0.169 | 0.13 |
| ss_cold_hv | 90.74 | 7.69 | -49.78 | 362.2 | -0.144 to 0.155 | 2.72 |

## What the crossings found, and what became of it

The first run of the crossings (schematic, the cells before this round's mends) found three
misses: excess phase 20.6 deg and NMOS OUT2 +1.57% at 2 uA at sf; Rout 5.0 MOhm at 1.2 V at
ff_hot_lv; THD -43.7 dBc at ss_cold_lp. A later schematic run added terr +0.82% at 2 uA at fs
(the PMOS mirror). Each stays a row above.

- **THD at ss_cold_lp**: mended in isemo_vi (an undegenerated copy of the pair cancels HD3):
  -46.52 dBc. docs/failures.md, V-I converter.
- **Rout at ff_hot_lv and terr at fs**: mended in isemo_mirp (the shift's fixed part from a
  VSG(p) - VGS(lvt) reference, U units at L 2): 46.9 MOhm, 0.188%. docs/failures.md, PMOS mirror.
- **Excess phase and terr at sf**: not mended. The NMOS mirror's D1 = VGS1 + VGS(lvt down) -
  VSG(pfet up) counts the n threshold twice and the p once, so at sf D1 falls below M1's Vdsat
  (2.9 mV of margin at 2 uA, terr bench at sf, schematic). Three recorded attempts (docs/failures.md, NMOS
  mirror); both rows are on signoff/pending with these figures.
