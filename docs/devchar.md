# Device characterisation

Run: `signoff sim signoff/isemo.toml devchar --corner tt,ss_cold,ss_hot,ff_hot` (benches/devchar.sp,
schematic; the sign-off corners, with their res/cap corners). Each MOS is diode-connected
(VDS = VGS) at 20 uA, W = 10 um, L = 1 um unless named; gm/Id from a +-1% current step; gamma is
the white channel-noise factor, drain-current noise density at 10 MHz over 4kT gm, taken on a
copy of each diode whose gate sits on a noiseless source at the diode's VGS.

| figure | tt 1.8 V 27 C | ss_cold 1.71 V 0 C | ss_hot 1.71 V 85 C | ff_hot 1.89 V 85 C |
|---|---|---|---|---|
| VGS nfet_01v8 (V) | 0.697 | 0.725 | 0.689 | 0.657 |
| VGS nfet_01v8_lvt (V) | 0.586 | 0.619 | 0.586 | 0.541 |
| VSG pfet_01v8 (V) | 1.244 | 1.290 | 1.186 | 1.157 |
| VSG pfet_01v8, L = 0.5 (V) | 1.129 | 1.189 | 1.057 | 1.020 |
| gm/Id nfet_01v8 (1/V) | 14.2 | 14.9 | 12.8 | 12.9 |
| gm/Id nfet_01v8_lvt (1/V) | 14.2 | 15.0 | 12.7 | 12.9 |
| gm/Id pfet_01v8 (1/V) | 8.0 | 8.3 | 7.2 | 7.3 |
| gm/Id pfet_01v8, L = 0.5 (1/V) | 10.6 | 11.1 | 9.5 | 9.6 |
| gamma nfet_01v8 | 2.72 | 2.74 | 2.70 | 2.70 |
| gamma nfet_01v8_lvt | 1.77 | 1.72 | 1.86 | 1.86 |
| gamma pfet_01v8 | 1.02 | 1.00 | 1.02 | 1.04 |
| res_high_po_0p35, 100 squares, heads included (Ohm/sq) | 358 | 389 | 407 | 326 |

What follows for sizing:
- The pfet_01v8 needs about 1.25 V at 20 uA at W/L = 10, so the V-I pair sits near weak
  inversion (W/L of some hundreds) for its sources to stay below VDD - VSD(tail) at 1.71 V with
  gates at about 0.35 V; the nfet_01v8_lvt is about 0.11 V below the nfet_01v8.
- The kit's NMOS devices make 1.7 (lvt) to 2.7 times 4kT gm of channel noise, its pfet about
  1.0: at equal gm an NMOS mirror device is about twice as noisy as a PMOS one. A whole-cell
  .noise split at tt (first cut) puts 64% of the output noise power in the two NMOS mirrors and
  9% in the two PMOS mirrors. (At L = 4 um, by hand at tt: lvt 1.74, nfet 2.23, pfet 0.94.)
