# IAFCM rework: plan of the two output stages (isemo_mirn, isemo_mirp)

The plan for the second round of the output stages, written before any circuit change and given
with the specification to a reviewer; the review's cases are C4-10 onwards in docs/review.md.
Figures marked *landed* are from the CI run of the landed cell (both mirrors extracted, the other
blocks schematic); *hand* marks an estimate of this note; everything else is a target.

## What the landed mirrors get wrong, and why

| case | landed figure | cause |
|---|---|---|
| output resistance with the other output driven in antiphase (the filter's use) | 1.38 MOhm ss_hot, 11.9 MOhm tt at 0.5 V (landed) | the NMOS mirror's second cascode M3' shares K with M3, and nothing holds X2: when OUT1 moves, K moves to hold X, X2 follows K, M2' changes its current, and the PMOS mirror of the other output copies it |
| \|Gm\| against its 1 MHz value | 1.70-1.95x near 40-56 MHz (landed) | C_lead buys the 10 MHz phase row with a magnitude peak over lightly damped mirror loops |
| IAFCM loop phase margins | 34-52 deg, falling with current (landed, schematic probes at 20 uA) | the NMOS K loop has no compensation; both D1-G1 loops put their crossover near the G1 follower's pole |
| NMOS D1 window | M1 2.9 mV above Vdsat at 2 uA and 66 mV below at 50 uA at sf; D1 too high at ss_hot (tm_rout -13.5 %) (landed) | D1 = VGS1 + VGS(lvt down) - VSG(pfet up) follows 2 VTn - \|VTp\| and the pfet's temperature drift |
| noise | 211.3 uV by the peaking gain, 278.0 uV referred by the 1 MHz Gm; NMOS mirrors 64.8 % of the power (landed) | undegenerated lvt mirror devices (channel-noise factor 1.77) at Vov ~0.28 V |

## NMOS mirror (isemo_mirn)

1. **OUT2 regulated by a loop of its own.** A third shifter copy (one unit of each D1-side shifter
   device, as the X side's) lifts X2 to gk2; a loop amplifier M5K2 (one matched unit on gk2), a
   replica diode M5E2 (k2, k2, y2) at M5E's size and a dependent source M5C2 (six W 6 L 1 units on
   bb, Iin/4) set K2, the gate of M3'. X2 = D1 by the same matching that gives X = D1. K2 sees
   OUT1 only through bb: a change of K moves M5A's drain (xr = K - VGS5D) by dOUT1/(gm3 ro3)
   (~20 mV for 0.7 V, hand), which moves bb by ~0.01 % and X2 by ~15 uV (hand): the outputs stop
   talking. Cost: Iin/4 + Iin/12 + 5 uA + a 30 nA floor, about 12 uA a mirror at 20 uA (idd
   0.430 -> about 0.455 mA at tt, hand; limit 0.5).
2. **Each loop compensated at its own high-impedance node.** K and K2 (the loop amplifiers'
   drains through the diodes M5E, M5E2) get a MIM to VSS each, C_K. The loop gain is
   gm5k / (s C_K) up to the poles of the shifter copy (t2: pfet follower at Iin/12, the slowest at
   2 uA, ~25 MHz hand) and of gk (~240 MHz): C_K ~0.2-0.3 pF sets 60 deg at 2 uA (crossover
   <= ~14 MHz) and stays >= 60 deg at 50 uA, where gm5k and the t2 pole both rise. The output
   current follows M2 through M3 at any speed, so C_K costs only Rout above a few MHz.
   The D1-G1 loop: crossover gm1 / C_D1 (~75 MHz at 20 uA, hand) against the G1 follower pole
   gm_nf / C_G1 (~130 MHz): PM ~49 deg (hand; 42-52 landed). The G1 pole goes up with a smaller
   C_G1 (item 4) and more down-follower current; the crossover down with more C_D1 (the Zobel's
   Cd), which costs lag at 10 MHz (phase ~ 2 pi f C_D1 / gm1). The choice is made by the
   stab_loops probes at 2, 20 and 50 uA, every corner, on the extracted netlist.
3. **D1 held against both thresholds.** The fast path stays (pfet up-follower, lvt down-follower,
   the tracking current from bb); a slow servo trims the shift's DC value so that D1 sits at a
   replica's edge of saturation plus a margin: a replica unit M1R (matched lvt unit, gate G1) fed
   0.9 x Iin/4 from bb settles in triode at about 0.7 x its Vdsat, an amplifier holds D1 at that
   level plus ~100 mV (a resistor drop from a bias copy), and its output current adds to the
   up-followers' current (VSG rises with it), the X-side and X2-side copies taking the same
   fraction, so X and X2 stay at D1. The servo is slowed by a MIM far below the D1-G1 crossover,
   so the signal path is unchanged. D1 then follows Vdsat1(I), process and temperature, and not
   2 VTn - \|VTp\|. If the servo cannot be made stable and quiet in the time given, the fallback
   is a shift whose up element is also an lvt device, so that VTn cancels.
4. **Noise and matching from degeneration.** A res_high_po source resistor under each matched
   unit (M1, M2, M2', M5A, M5K, M5K2) with I Rs ~0.1 V at 20 uA (gm Rs ~0.7) cuts each matched
   device's output noise power to about 0.48 of its undegenerated value
   (gm (gamma + gm Rs) / (1 + gm Rs)^2 against gamma gm, gamma 1.77, hand) and its VT mismatch by
   1.7x, so the units may shrink (lower C_G1, item 2). The price is headroom at 50 uA: D1 and X
   rise by 0.25 V there, the shifter's top node with them. Headroom to hold at 1.71 V, ss_cold,
   50 uA: X <= 0.85 - Vdsat3 (terr at 0.85 V); at 20 uA, X <= 0.5 - Vdsat3 (rout at 0.5 V); the
   up-shifter's top node t1 = G1 + VGS(nf) <= VDD - 0.15 V. If the 50 uA stack does not close,
   Rs is cut to what it allows.

## PMOS mirror (isemo_mirp)

- D1-G1 loop: 35.1-41.7 deg landed. C1 (25 x 25 um, bypassing R1) sets it, less for a larger C1:
  a smaller C1 with more current in follower A, and C_G1 from smaller degenerated units (as item 4
  of the NMOS mirror, res_high_po under M1, M2, M5A, M5K), moves the G1 pole above the crossover.
- K loop: C_K (19.5 x 19.5 um) gives 84 deg landed at 20 uA; checked at 2 and 50 uA.
- The shift already takes both thresholds (the VSG/VGS reference of its fixed part); its window
  is checked at sf and fs by the terr bench's margins.

## V-I (isemo_vi)

C_lead only cancels the V-I's own lag once the mirrors are fast and damped: resized (or removed)
so that \|Gm\| stays within 1.10x its 1 MHz value to 100 MHz and the excess phase at 10 MHz is
within 10 deg at every corner and crossing (2 deg of margin to the row).

## Noise budget at tt (differential, input-referred, 1 kHz-30 MHz, target 168 uV)

| group | landed share of the power | target |
|---|---|---|
| NMOS mirrors (M1, M2/M2', loop and replica branches, shifters) | 64.8 % | halved: degeneration (item 4), quieter shifter (follower noise enters at G1 like M1's) |
| PMOS mirrors | | degenerated as the NMOS |
| V-I (R_deg, pair, followers, sinks) | | unchanged |

The row's figure is read with a flat Gm, so its ratio to the figure referred by the 1 MHz Gm
must be within 5 %.

## Layout

Each mirror's matched units (M1, M2, M2', M5A, M5K, M5K2 and their resistors) in a
two-dimensional common-centroid array in which every unit has the same neighbours, with dummies
at every row end; zero DRC errors, LVS match, extraction with capacitance, redrawn PNGs.

## Benches that show it

- rout: each output with the other driven in antiphase at (0.5, 1.2), (1.2, 0.5), (0.5, 0.5),
  (0.85, 0.85), (1.2, 1.2) V, both pads, printed as rout_mohm.
- stab_loops: probes built from the netlist that the run simulates (extracted or schematic), at
  2, 20 and 50 uA, every corner: a project row, every loop >= 60 deg.
- gm: \|Gm\| / \|Gm(1 MHz)\| <= 1.10 from 1 to 100 MHz, a project row.
- terr: D1 - Vdsat1 >= 50 mV and each shifter's top >= 150 mV below VDD, 2 to 50 uA.
- stab: run 2 judged by the regulated node X's overshoot against its own settled change (an
  underdamped K loop fails it), shown to exceed 10 % with C_K removed in a scratch copy.

## The plan after its review (C4-10 to C4-25 in docs/review.md)

The review worked the cases through the plan and its first netlist (items 1 and 2), and the plan
was changed where it showed a gap:

- Item 1 stands (OUT2's own loop), with a caution the review found (C4-13): a residue of the
  coupling, through M5A's drain and bb, gave a negative antiphase resistance where M3 leaves
  saturation (X too high at ss_hot, OUT at 0.5 V). It is closed by item 3's trim, which holds X
  lower there, not by another replica branch.
- Item 2 stands; the NMOS Zobel's Rz is cut to 6.6 kOhm so that Cd still loads IN at the 50 uA
  crossover, and the PMOS mirror gets a Zobel of its own on IN (C4-10, C4-11: C1 alone tops out
  near 45 deg).
- Item 3 is replaced (C4-15, C4-16): no servo. The shift keeps its pfet up and lvt down
  followers, and a static trim, Rs (Iref - I0) in each shifter with Iref = (VSG(pfet) -
  2 VGS(lvt))/R2 and I0 = Iref at tt from the bias, cancels the threshold content of D1 - Vdsat1.
  The down followers sit in isolated p-wells tied to their sources (C4-17: the top node), and a
  fixed 0.3 uA a follower keeps the positive loop through bb below unity gain.
- Item 4 is dropped (C4-18, C4-19): the headroom refuses the degeneration at 50 uA and 1.71 V.
  The noise row stays open (C4-21); 168 uV is a stretch target, as the dynamic-range row is.
- The flat-Gm goal (C4-20) is not met: C_lead buys the locked 10 MHz phase over the Zobels' lag
  with a magnitude peak; the gm_flat row stays open with its attempts in docs/failures.md.
