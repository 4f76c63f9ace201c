# Device characterisation (schematic, by-hand runs of benches/devchar.sp)

Each device diode-connected (VDS = VGS) at 20 uA, W = 10 um, L = 1 um unless named; gm/Id from a
+-1% current step. Runs: `ngspice -b` of benches/devchar.sp with the kit's combined library at the
process named, resistors and capacitors at their nominal corner (these by-hand runs do not apply
the res/cap corners of signoff's ss and ff corners; `signoff sim signoff/isemo.toml devchar` does).

| figure | tt 1.8 V 27 C | ss 1.71 V 0 C | ss 1.71 V 85 C | ff 1.89 V 85 C |
|---|---|---|---|---|
| VGS nfet_01v8 (V) | 0.697 | 0.725 | 0.689 | 0.656 |
| VGS nfet_01v8_lvt (V) | 0.586 | 0.620 | 0.586 | 0.541 |
| VSG pfet_01v8 (V) | 1.243 | 1.290 | 1.186 | 1.157 |
| VSG pfet_01v8, L = 0.5 (V) | 1.129 | 1.188 | 1.056 | 1.021 |
| gm/Id nfet_01v8 (1/V) | 14.2 | 14.9 | 12.8 | 12.9 |
| gm/Id nfet_01v8_lvt (1/V) | 14.2 | 15.0 | 12.7 | 12.9 |
| gm/Id pfet_01v8 (1/V) | 8.0 | 8.3 | 7.1 | 7.3 |
| gm/Id pfet_01v8, L = 0.5 (1/V) | 10.6 | 11.2 | 9.5 | 9.7 |
| res_high_po_0p35 sheet, 100 squares (Ohm/sq, heads included) | 358 | 342 | 358 | 382 |

What follows for sizing: the pfet_01v8 needs about 1.25 V at 20 uA at W/L = 10, so the V-I pair
must sit near weak inversion (W/L of some hundreds) for its sources to stay below VDD - VSD(tail)
at 1.71 V with gates at about 0.35 V; the nfet_01v8_lvt is about 0.11 V below the nfet_01v8.
