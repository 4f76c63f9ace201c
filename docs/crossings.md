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

Command (outside CI): `make crossings`, that is

    signoff run signoff/isemo_crossings.toml -j 4 --out build/crossings

(`make crossings CROSSINGS_JOBS=N` for another number of cores). The figures below are from that
run with -j 1, on the **schematic** (kind models: no layout key is set, so every cell, the
mirrors too, is simulated from its SPICE netlist), with the cells of the working tree on that run:
isemo_vi with the HD3 copy of its pair (cells/isemo_vi.spice), the NMOS and PMOS mirrors as then.
The run's verdict was SIGNOFF FAIL: three rows are missed at one crossing each (below). The drawn
mirrors' extracted netlists are not in this run.

## Figures (schematic)

Gm at 1 MHz and excess phase at 10 MHz from benches/gm.sp; THD from benches/thd.sp; Rout the
least of the six pad readings (each output at 0.5, 0.85, 1.2 V) of benches/rout.sp; terr the
range over both mirrors and outputs, 2 to 50 uA, of benches/terr.sp; start-up the longest of the
four settling times (10 us and 1 ms ramps; supply current and both outputs) of benches/startup.sp.

| crossing | Gm uS (75-125) | phase deg (+-12) | THD dBc (<= -44) | Rout MOhm (>= 20) | terr % (+-0.5) | start-up us (<= 20) |
|---|---|---|---|---|---|---|
| sf | 99.54 | **20.03** | -50.51 | 39.4 | **-0.398 to 1.595** | 1.32 |
| fs | 99.15 | 8.04 | -51.44 | 50.0 | **-0.113 to 0.818** | 1.25 |
| ff_hot_lv | 109.34 | 9.91 | -55.81 | **9.46** | -0.086 to 0.111 | 0.00 |
| ss_cold_lp | 118.01 | 8.75 | -46.50 | 116 | -0.173 to 0.106 | 2.40 |
| ff_hot_hp | 83.87 | 7.64 | -57.46 | 220 | -0.050 to 0.159 | 0.00 |
| ss_cold_hv | 90.72 | 6.03 | -49.78 | 462 | -0.105 to 0.153 | 2.16 |

A start-up of 0.00 us means that every reading was inside its band at the ramp's end.

## Rows missed

- **excess_phase at sf: 20.03 deg** (limit 12; 6.0-9.9 deg at the other five crossings). Its
  cause is not traced in this run.
- **terr at sf: 1.595%** at 2 uA (the NMOS mirror's second output; 1.445% at 5 uA, 1.021% at
  10 uA, 0.481% at 20 uA). The NMOS mirror's M1 has 2.9 mV of VDS - Vdsat at 2 uA there (terr
  bench's dsat_m1n_mv): DR-6's 50 mV margin is gone at sf.
- **terr at fs: 0.818%** at 2 uA (the PMOS mirror; 0.212% at 5 uA); the PMOS M1 has 23 mV of
  VDS - Vdsat at 2 uA (dsat_m1p_mv).
- **rout at ff_hot_lv: 9.46 MOhm** at 1.2 V on the pad (232 and 347 MOhm at 0.5 and 0.85 V; the
  same on both outputs): fast, hot and at 1.71 V. Its cause is not traced in this run.

The V-I's rows hold at every crossing: THD -46.50 dBc at worst (ss_cold_lp), Gm 83.9-118.0 uS.
