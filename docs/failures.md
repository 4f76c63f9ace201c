# Design failures

Each note: what failed, its cause, and the fix (or the attempt's figure where the row is still
missed). Figures are schematic unless marked; each names the run that made it.

## Bias (isemo_bias)
- **Start-up device aborted at ss.** A pfet_01v8 drawn 0.42/20 trips a fatal BSIM parameter check
  in that model bin at ss ("Pclm is not positive"): op and tran abort. Fix: 0.55/20, checked at
  ss_cold and ff_hot (benches/blk_isemo_bias.sp by hand).
- **Rb read from the instance's parameter.** The bench first took Rb from the resistor's
  parameter, which leaves out the temperature coefficient, so gm*Rb looked off at 85 C. Fix: Rb
  from the resistor's DC drop.
- **DC stall of the core at low current (ss_cold).** The first start-up, an inverter sensing
  VBN, let go at VBN = 0.45 V with the core at 5 nA; below the running point it left a flat
  stretch where the cell returned only 19 nA net into VBN (blk_isemo_bias.sp, loop broken, VBN
  forced), and the whole-cell op at ss_cold found a low-current solution there. Fix: a current
  comparator (a VBN unit against a fixed 0.5-0.9 uA pfet pull-up) keeps the start-up on until
  the core carries 12-14% of its running current; the broken-loop sweep now returns at least
  0.74 uA into VBN below the running point at tt (one zero, at 0.764 V). A stronger start-up
  device (1/0.5, 140-220 uA at VBN = 0) made gmin and source stepping fail on the whole cell;
  0.42/10 (8-12 uA) is used. Whole-cell start-up 1.15 us after the ramp at tt (startup bench).

## V-I converter (isemo_vi)
- **Pair bulk at VDD.** Gm came out 73.5 uS with R_deg = 14.4 kOhm (blk_isemo_vi.sp, tt): in weak
  inversion gmb/gm is about 0.3, and with the sources moving Gm = 2gm/(2 + (gm + gmb)R), a
  process-dependent factor on top of 1/R. Fix: source-tied wells; Gm x R_deg then holds within
  1% over the four corners and VSG falls by 0.1 V.
- **Follower gain 0.86.** The lvt followers' body effect (bulk at VSS) cuts the signal at the
  pair's gates, so R_deg had to drop to 11.1 kOhm, and the loop gain gm1*R_deg/2 to 1.9 (plan:
  >= 3). Not fixed: HD3 of the V-I alone is -46.7 dBc at tt and -44.6 dBc at ss_cold
  (limit -44 for the whole cell). A measured alternative, 25 uA per side, gives -52.5 / -50.4 dBc
  (vb_i25.sp by hand) at 10 uA more supply and a 25 uA mirror bias; not taken in this cut.
- **Two 20 uA tails.** The white floor was 29 nV/rtHz (152 uV over 30 MHz for the V-I alone), of
  which the tails gave 16.3 nV/rtHz; a unit tail cannot be degenerated within its 0.29-0.4 V of
  headroom. Fix: one 40 uA tail at the centre tap of R_deg, where its noise is common mode:
  131 uV for the V-I alone. The plan's "two tails" changed to this; its 0.11 V headroom cost is
  given back by the source-tied wells.
- **Pair W/L 320/0.5.** 8.6 deg of lag at 10 MHz without C_lead (drain-well and gate-drain
  capacitance). Fix: 160/0.5, 4.75 deg, 1% less gm1; C_lead (0.167 pF, zero at 85 MHz) takes the
  rest back.

- **Noise of the follower sinks (whole cell 251 uV at tt, limit 200).** The V-I took 27% of the
  cell's noise power, and its follower sinks (VBN units, Vov 0.2 V) gave 10.9 of its 24 nV/rtHz.
  Fix: each sink is seven nfet_01v8 8/1 over one res_high_po (0.13 V drop), biased from a local
  reference whose noise is common to both sides; followers 96/0.5 at 17.5 uA. V-I 117 uV alone,
  whole cell 238 uV (`signoff sim ... noise --corner tt`). The rest of the V-I's noise is set by
  Gm (R_deg halves 58 uV each, pair 37 uV each).
- **HD3 of the pair (attempts on the thd row).** Whole-cell THD -47.2 dBc at tt and -44.6 at
  ss_cold is the pair's log law with a loop gain of only 1.9. Tried, whole cell, tt/ss_cold:
  pair 320/0.5, 320/1, 160/0.35 with R_deg retuned (-47.1 to -46.5 at tt, phase up to 33 deg);
  copies of the pair devices feeding the opposite follower (-46.1/-43.6: they take signal from
  the outputs); copies on their own resistor (-47.05/-44.48: they cancel only the linear part);
  ideal followers (-47.19/-44.63: the followers add nothing). Not reached: -52 dBc needs 25 uA
  per side (moves the mirror bias) or a cubic cancellation that costs about 40 uA or its noise.

- **Excess phase 14.4-17.6 deg at 10 MHz (limit 12)**, whole cell, gm bench, with the 12 x 12 um
  C_lead (zero near 50 MHz). Earlier attempts that moved it: the pair 320/0.5 -> 160/0.5 (V-I
  alone 8.6 -> 4.75 deg), the PMOS mirror's follower W 300 -> 70 (15 deg from its 0.27 pF on D1),
  the NMOS units L 4 -> 5 (+1.8 deg at ss_hot, needed for the mismatch row). Cause: each mirror's
  D1-G1 loop, underdamped near 50 MHz (|Gm| peaks 1.27x at 50 MHz, phase -94 deg there: ac sweep
  of the gm deck by hand, tt). Fix taken: C_lead 17 x 17 um (zero near 25 MHz): 7.5-10.0 deg at
  the four corners (15 x 15: 10.6-13.1 at tt, ss_hot, ff_hot; 19 x 19: 4.6-7.1 at the four;
  `signoff sim signoff/isemo.toml gm --corner C` with each size). Cost: |Gm| 1.06x at 10 MHz and
  1.5x at 30 MHz; the normal-mode step overshoot (stability row, already missed) 36-53% at the
  four corners against 16-24% at tt and ff_hot with 12 x 12 (stab bench; the test-mode steps,
  which bypass the V-I, do not move); THD at ss_cold -44.15 dBc
  against -44.31; noise 233.5 -> 213.3 uV at tt. The mirrors' own lag (plan: <= 8 deg each on
  ss_hot) is the open cause, for this row and the stability row alike.

- **THD at 0 C: -43.7 dBc at the ss_cold_lp crossing, -44.15 at ss_cold (limit -44).** The
  pair's HD3 is its log law divided down by (1 + T); the constant-gm bias holds T = gm1 R_deg/2 at
  1.80-1.87, but at 0 C the input is larger against n UT (gm/Id 18.5-18.6 against 17.2 at tt). A
  weak-inversion pair model with each corner's gm/Id, T and amplitude gives -46.8 (tt), -44.8
  (ss_cold), -44.7 (ss_cold_lp) dBc against the whole cell's -47.1, -44.15, -43.7. Not the tail
  (an ideal tail: -43.65) nor R_deg (ideal: -43.73); the mirrors add about 0.3 dB. Attempts
  (whole cell, ss_cold_lp, schematic, by hand): tail current x1.1 / x1.2: -45.0 / -46.0 dBc;
  25 uA a side: -48.9 dBc but noise at tt 216.8 uV; a tail fed back from the sources' common mode
  (10.6 to 40 uA): -45.6 to -47.8 dBc, too much current; a pfet across R_deg (meant to expand):
  compressive in this kit, -41.9 / -40.4 dBc; a narrower pair: tail VSD 0.25 / 0.21 V. Fix: an
  undegenerated copy of the pair (pfet 8/0.5, its tail six VBP units in series, 0.77 uA at tt),
  drains crossed into DA/DB, whose cubic term cancels the degenerated pair's; R_deg l 10.77 ->
  9.61 um, C_lead 18 x 18 um, followers W 137 at about 22 uA. THD -52.2 (tt), -46.7 (ss_cold),
  -46.5 dBc (ss_cold_lp), -49.8 to -59.3 at the other corners and crossings
  (`signoff sim signoff/isemo.toml thd --corner C --schematic` and isemo_crossings.toml). A
  1.0 uA copy tail reached -47.8 dBc at ss_cold_lp, but the model's quasi-static THD then sat
  1.94 dB under the transistors' (model_thd row: +-2 dB): a quadrature part of HD3 from C_lead's
  phase advance at 3 MHz that a static copy cannot cancel; at 0.77 uA the gap is -0.93 dB. Noise at tt
  213.3 -> 210.6 uV, idd 0.432 -> 0.445 mA (schematic).

## NMOS mirror (isemo_mirn)
- **D1-G1 loop rang at 100 MHz** (first build: |I(OUT1)/I(IN)| peaking 21, 80-90% overshoot,
  blk_isemo_mirn.sp at tt): the shifter's two poles (t1 and the 0.8 pF of mirror gates) sat below
  the loop's crossover with 0.1 pF on IN. Fix: a resistor Rd between IN and D1 (local feedback)
  and a capacitor on IN; the damping is paid in phase at 10 MHz (table in the block's notes).
  A zero from Rd does not cancel the G1 pole: in the closed loop it comes back as a pole.
- **Fixed shift: D1 too low at 2 uA and an idle leak of 62-88 nA.** With IN = 0 the fixed shift
  kept G1 at 0.37 V and M2 in subthreshold. Fix: the shifter's current tracks I(IN) (from the
  dependent-source mirror) with a floor of three long pfets in series (~30 nA): idle leak
  0.06 nA at tt, 3.2 nA at ff_hot.
- **Dead state at DC (whole cell, terr at ss_cold: -100% from 10 uA up; one mismatch sample
  at tt).** In .op the input node went to kV with G1 = 0: every device driven through its gate
  was off, so nothing lifted G1. Fix: a device that lifts G1 whenever D1 is a threshold above it
  (off in operation) and an off pfet whose junction clamps IN at VDD + 0.6 V: 0 of 60 seeded
  ss_cold samples dead (was 3 of 60 with the first device alone).
- **Test-mode ringing.** In test mode IN sees only about 0.03 pF (no pair drain), and the NMOS
  step overshot 17-26% (whole-cell stab bench, PADN). Fix: the damping network belongs to the
  mirror: 0.2 pF MIM plus 6.6 kOhm to VSS on IN, Rd 9.9 -> 2.3 kOhm: 5.2-6.2% at every corner,
  and IN sits 0.36-0.41 V at 20 uA (was 0.51 V, 1.05 V at 50 uA on ss_hot).
- **A pfet W=0.42 L=20 aborts at ss** (BSIM4 bin: "Pclm is not positive"). Fix: L=15.
- **Noise attempt: higher Vov.** Matched units W1.5 L4 (gm/Id 5.6): mirror noise 3.0 -> 2.57
  pA/rtHz, but the shifter's top node reached VDD at 50 uA, 1.71 V, 0 C (terr -1.65%) and Rout
  at OUT1 = 0.5 V fell to 0.66 MOhm at ss_hot. Rejected.
- **Noise attempt: source degeneration of the 14 matched units** (res_high_po_0p35 per unit,
  whole cell at tt with the round-2 cells): per-unit l = 6 / 10 / 19 um gave noise 219 / 212 /
  200.5 uV (was 240), phase at 10 MHz 15.8 / 17.3 / 20.7 deg (was 13.3), terr_mc_n 1.89% at
  l = 19 (was 2.83%), but at l = 19 the 50 uA point fails (-4.2%: the shifter runs out of
  headroom). The noise row and the phase row pull against each other here: the degenerated
  devices slow the D1-G1 loop.

- **terr_mc_n 3.03% at tt** (full sign-off run with the round-3 bias, L = 4 units of 10 um^2):
  the new bias drew other mismatch samples and the 3-sigma figure crossed the limit. Fix: the 14
  matched units W 2.5 L 4 -> L 5 (50 um^2 per device): 2.43% tt, 2.58% ss_cold, 2.14% ss_hot,
  2.18% ff_hot (`signoff sim signoff/isemo.toml terr --corner CORNER`, W 5 up-followers; with the
  W 1.5 ones below: 2.42 / 2.58 / 2.12 / 2.16%); the larger C_G1 costs
  1.8 deg at 10 MHz on ss_hot (16.4 -> 18.2 deg, gm bench). L 6 reached 2.03% at tt but 20.0 deg
  at ss_hot; L 5 kept.

- **Rout 3.9 MOhm at OUT1 = 0.5 V on ss_hot** (full sign-off run after the L 5 units; the rout
  row had been met at L 4, with 58 MOhm at its worst): the shift's up-followers (pfet W 5 L 0.5,
  weak inversion) lose about 1.5 mV/K against the mirror's VGS (tt to ss_hot, process included), so at 20 uA Vsh fell from 0.35 V (tt)
  to 0.26 V (ss_hot), X = D1 rose to 0.49 V and M3 had 13 mV at OUT1 = 0.5 V; the larger VGS of
  the L 5 units took the last 25 mV. Fix: up-followers W 1.5 (moderate inversion; the X side
  too): D1 at 20 uA 0.33 V tt, 0.43 V ss_hot, VDS - Vdsat of M1 and M2 >= 55 mV from 2 to 50 uA
  at every corner (shifter op by hand at the four corners, W 1 / 1.5 / 0.7); Rout at ss_hot 62.7 MOhm at
  its worst (`signoff sim signoff/isemo.toml rout --corner ss_hot`). Cost: the follower's lower
  gm slows the D1-G1 loop: normal-mode step overshoot 21.8 -> 24.0% at tt (stability row).
- **Step overshoot grew with the L 5 units** (stab bench, tt / ff_hot worst: 16.9 / 20.5% at
  L 4, 21.8 / 28.9% at L 5, 24.0 / 28.3% with the W 1.5 up-followers): C_G1 grew by a quarter
  and the D1-G1 loop's damping fell. The stability row was already missed; the mismatch row
  is met only with the larger units, so L 5 is kept and the row stays pending.

- **D1 leaves saturation at sf and rises too far at fs and ss_hot** (crossing sf: excess phase
  20.4 deg schematic, 22.5 deg extracted, OUT2 +1.74% at 2 uA; tm_rout at 0.5/0.6 V -19.5% on
  ss_hot). Cause: D1 = VGS1 + VGS(lvt down-follower) - VSG(pfet up-follower): the n threshold
  enters twice, the p threshold once with the other sign, and the up-follower's VSG drifts
  -1.7 mV/K against -0.5 mV/K of the down-follower. D1 at 20 uA (op by hand): tt 0.332, sf 0.216,
  fs 0.460, ss_hot 0.429, ss_cold 0.333, ff_hot 0.369 V; the window is about [Vdsat1 + 50 mV,
  0.40 V]. Not mended; attempts: (1) pfet current sources matched to the up-followers, set from
  a local VGS/R reference: their current spans 0.09-5 uA a unit over the corners (exponential in
  the skew), D1 0.18-0.35 V, terr at 2 uA up to 15%; (2) loop gain instead of headroom, M5B, M5C
  and the tracking pfets at L 3: OUT1's Rout at 0.5 V on ss_hot 117 -> 347 MOhm, but excess phase
  7.8 -> 11.2 deg at tt and 13.9 deg at ss_hot (bb is in the signal path); (3) up-follower width
  1.0 or 2.5: skew and temperature drift trade against each other (W 1.0: D1 0.410 V on ss_hot
  but 29-31 mV of margin at 50 uA on tt and ff_hot and -62 mV at sf). A skew-free shift needs an
  up and a down element of one kind (a pfet down-follower needs VSG ~0.64 V, deep subthreshold,
  ~300 um wide; the layout units draw no lvt pfet); a resistor knob needs 0.1-0.25 V more at t1,
  which already sits 0.09 V below VDD at 50 uA (DR-5). Next: an n-referenced shift with headroom
  freed by lower-VGS or degenerated mirror units, or a replica servo.

- **|Gm| not flat (review case C3-5; not mended).** |Gm| is 1.072x its 1 MHz value at 10 MHz,
  1.566x at 30 MHz and peaks at 187.8 uS near 52 MHz (tt, extracted, CI run): C_lead's phase advance
  meets the 10 MHz phase by a magnitude peak. Tried, each alone on a copy of the cells (`signoff
  sim ... gm --corner tt|ss_hot --schematic`; baseline 7.85 / 10.06 deg, 10 MHz ratio 1.055 /
  1.111, peak 167 uS at 65 MHz / 130 uS at 34 MHz): (1) the NMOS down-followers' current +50%
  (nine VBN sinks for six): 7.68 / 10.11 deg, ratio 1.051 / 1.105, peak 156 / 125 uS, the
  follower's pole at G1 is not the lag at ss_hot; (2) C_lead 18 x 18 -> 15 x 15 um: 11.79 /
  14.44 deg (the mirrors' own lag at 10 MHz is 12-14 deg), ratio 1.018 / 1.051; (3) the NMOS
  mirror's Zobel Cd 10 x 10 -> 7 x 7 um: 4.34 / 5.15 deg, but the D1-G1 loop less damped, peak
  267 uS at 72 MHz; (4) Cd 7 x 7 with C_lead 15 x 15: 8.28 / 9.55 deg, ratio 1.013 / 1.048
  (flat to 10 MHz), but the peak moves out and up, 246 uS at 74 MHz (175 at 55 MHz on ss_hot).
  (4) is the direction (Cd sets the lag; the D1-G1 loop's damping must then come from
  elsewhere than Cd's capacitance), not taken: it needs the stability row's step and the loop
  margins run again with it, and a whole run on the extracted mirrors.

## PMOS mirror (isemo_mirp)
- **Two lvt followers as the shifter** (first cut): 1.03-1.04 V of shift at every current (the
  body effect of both cancels the tracking), VSD1 0.086 V at 2 uA, terr 7.9% at 2 uA on tt.
  Fix: one follower plus a resistor drop with a tracking part.
- **Sinks of different widths** (W 1.5 against W 12): the narrow-width effect made the X shift
  25 mV smaller, terr 0.2-0.5% at tt. Fix: every ratioed sink is the same unit.
- **A W 300 follower** put 0.27 pF on D1: 15 deg at 10 MHz. Fix: W 70 L 0.35 at more current.
- **Start-up as a diode from K** left a neutral equilibrium that the loop left only through
  M5C's channel-length modulation, 7-9 us after the ramp. Fix: a current-sensed start-up
  (detector on the replica branch against a 50 nA pull-up), pA once running.
- **Idle leak 123 nA at tt, 587 nA at ff_hot** (tm_terr -6.3 to -49 points at 2 uA): with
  IN = 0 the start-up pulls K down, M3 pulls X to OUT and M2 sits at VSG = Vsh(0) = 0.93 V
  because the fixed shifter bias never collapses. Fix: an idle gate (the start-up detector's
  inverted signal) opens the fixed sinks' sources: 1.7 pA at tt, 15 pA at ff_hot; tm_terr
  -0.15 to -0.22 points.
- **terr at 2 uA on the hot corners** (20.3% at ff_hot, 4.8% at ss_hot, first cut): the shift's
  fixed part, from the constant-gm bias, grows with temperature and at the low-resistor corner
  while M1's VSG falls. Attempt 2: more tracking current and R1 l 7.2 -> 6.5: 5.2% / 0.86%; a
  shorter R1 (l 5.2) reaches 1.0% at ff_hot but drops Rout at 1.2 V on ss_cold to 2.6 MOhm.
- **Overshoot 44-58% for a 1 ns step** (first cut): M1's fT (about 50 MHz at 70 um^2 and
  gm/Id 7) limits the D1-G1 loop. Attempt 2: M1, M2 71 -> 55.5 um^2 and C1 5 -> 0.6 pF: block
  22%, whole-cell chain 27-30%; M1 at 36 um^2 gave 19% but 3-sigma mismatch 3.0-3.3%.
- **Attempt 3 on terr at 2 uA (hot corners) and the step overshoot.** The fixed part of the
  shift now comes from a local VGS/R reference (R of the same res_high_po units as R1, so R1*I0
  is free of the resistor corner), M1 and M2 44.3 um^2, C1 27x27 and 17 uA more in the follower
  as damping. terr met at every corner (worst 0.134% at ff_hot, `signoff sim ... terr --corner
  ff_hot`), terr_mc_p 2.5% at ff_hot; whole-cell test-mode step 10-21% (stab bench with a
  0.25 ns step), still over the 10% limit: the loop's pole at G1 against M1's fT is the cause.

- **PMOS mismatch margin 0.06 points (terr_mc_p 2.94% at ss_cold, 2.78% at tt).** M1 and M2 were
  one W 16.4 device each. Fix: four W 4.1 L 2.7 units each, equal to M5A and M5K, drawn as a
  common-centroid array (layout/isemo_mirp.py): terr_mc_p 2.29% at tt (50 seeded samples,
  `signoff sim signoff/isemo.toml terr --corner tt`, schematic); terr -0.080 to +0.137%.

- **X too far below VDD at 1.71 V; D1 moved with the p-n skew and VDD** (crossings: Rout 9.46
  MOhm at 1.2 V on ff_hot_lv, terr 0.82% at 2 uA on fs; tm_rout at 1.1/1.2 V -15.6% ss_cold,
  -18.5% ss_hot). Cause: VSD1 = VSG1 - VGS(A) - R1 (I0 + 0.328 I(IN)) with I0 = 14 VGS(lvt)/R2:
  M1's p threshold enters once, the lvt thresholds 1.44 times with the other sign; A's source
  follows VDD (body effect, +25 mV of VGS(A) from 1.71 to 1.89 V) and the L 0.5 pfet copy of I0
  grows with VDD. VSD1 at 20 uA ranged 0.345 (fs) to 0.567 V (sf) (op by hand, mirror alone).
  Fix: I0 = 14 (VSG(xrps) - VGS(xrf))/R2, a pfet in weak inversion against an lvt follower, so
  both thresholds enter; R2 25 units; R1, R1x, R2 units l 8.5 (more tracking); xrpd, xrpc at L 2.
  X now sits 0.36-0.46 V below VDD at 20 uA over the four corners and six crossings. Rout at
  ff_hot_lv 48.8 MOhm, terr at fs 0.171%, tm_rout at 1.1/1.2 V -4.3% ss_cold and -13.5% ss_hot
  (still missed there) (`signoff sim ... --schematic`). Cost: block phase at 10 MHz 7.37 -> 8.49
  deg, positive-feedback gain R1 0.328 gm1 at 50 uA 0.56 tt, 0.62 ss_cold (plan: <= 0.5).
- **M5C carried 9-15% more than M5B at 2 uA** (U units at L 1: DIBL in weak inversion, M5C's
  drain at K ~1 V, M5B's at ~0.4 V), which moved X off D1 by 4-10 mV where M1 has the least
  margin. Fix: every U unit (M5B, M5C, tracking, detector) at L 2: terr_mc_p 1.81-2.13% over the
  four corners (50 samples, schematic). M5D/M5E against M3 still leave a and e 25-49 mV off D1
  at 2 uA; M3, M5D, M5E at L 0.3 read tm_rout -10.7% at ss_hot but cost 1.2 deg of excess phase
  (attempt, not taken).
- **The longer R1 took about 1 deg of the D1-G1 loop's margin.** Fix: C1 25 x 25, C_K 19.5: PMOS
  D1-G1 phase margin 33.0 -> 35.5 deg (tt), K 83.2 -> 83.9 deg (stab bench, stab_loops).
- **Attempts on the PMOS window (tm_rout at ss_hot, 1.1/1.2 V).** (1) Full cancellation (R1/R2
  ratio 1): spread of VSD1 over six corners 222 -> 50 mV, but its level fell to 0.17-0.22 V and
  terr at 2 uA read 84-191%; (2) R2 26-27 units with 28 tracking units: X 0.37-0.41 V below VDD,
  but terr at 2 uA 0.99% on ff_hot and tm_rout -13.9% on ss_hot; (3) R2 23-24 units: terr at 2 uA
  on ff_hot 0.38-0.55%. The window is narrow by nature: VSD1 >= Vdsat1 + ~60 mV at 2 uA for
  terr, and X <= ~0.37 V below VDD at 20 uA and 1.71 V for a flat Rout to 1.2 V, while VSG1 rises
  0.24-0.27 V from 2 to 20 uA.

## Output stages, second round (docs/mirror-plan.md; review cases C4-n)
Figures here are schematic unless marked. "Chain" runs are the NMOS mirror feeding the PMOS
mirror alone, with an ideal 5 uA bias fixture, outputs at 0.85 V, loops broken as
benches/stab_loops.py breaks them (Tian probe); "cell" runs are `signoff sim signoff/isemo.toml
BENCH --corner C --schematic` on a copy of the project with the variant's cells.
- **OUT2 followed OUT1 (C4-1).** M3' shared K with M3: y21 from OUT1's voltage to the current
  that the PMOS mirror copies was -87 nS at tt and -890 nS at ss_hot (OUT1 at 0.5 V, 20 uA,
  chain). Fix: OUT2's own loop (X2-side shifter copy, M5K2, M5E2, M5C2 on bb), -2.9 nS tt and
  -16 nS ss_hot. What was left still gave a negative antiphase resistance at (0.5, 0.5) V: -5189
  MOhm tt, -273 MOhm ss_hot (rout bench, cell). Its cause was found at ss_hot: with X at 0.43 V
  M3 is in triode at OUT1 = 0.5 V, K moves 0.5 V per volt of OUT1 to hold X, M5A's drain
  (xr = K - VGS5D) follows K, M5A's current moves bb, and the shifters' tracking current moves
  G1 under both outputs (coupling of a 10 mV step at OUT1: xr -4.4 mV, bb +24 uV, G1 -0.49 uV;
  chain, ss 85 C). Fix: the D1 trim below, which holds X lower at ss_hot.
- **K loop undamped (C4-3).** No compensation on K: 36-50 deg. Fix: C_K 10 x 10 um on K and
  on K2: 67-84 deg at 2-50 uA on tt, ss_hot, ss_cold and ff_hot (chain).
- **Zobel 14 x 14 um on the NMOS input (attempt 1 at a flat Gm).** Every D1-G1 margin above 68
  deg and |Gm| flat (1.066x, tt), but the mirrors' lag rose: excess phase 15.95 deg at tt and
  20.4 at ss_hot with C_lead 21 x 21 (cell), over the locked 12. Cd 11 x 11 with Rz l 10 kept
  ss_hot at 12.0 deg, but at 50 uA the loop crosses over above Cd's corner (Rz 10 kOhm): 50-54
  deg. Fix: Rz l 6 (6.6 kOhm), 60-73 deg.
- **Matched units at L 3 (attempt 2 at a flat Gm).** Lower C_G1 and more gm: 9.0 deg and a peak
  of 1.19x at tt (C_lead 18 x 18, cell), but terr_mc_n |mean| + 3 sigma 4.0 % (row 3 %; sigma
  1.34 % against 0.72 % at L 5, terr bench tt) and noise 288.9 uV (1/f). Not taken.
- **Degenerated matched units (plan item 4; attempt 3 at the noise row).** res_high_po l 21
  (20 kOhm) under each matched unit, I*Rs 0.11 V at 20 uA: noise 194.3 uV at tt (NMOS power
  0.46x), but at ss_cold, 50 uA the shifter's top node reaches VDD and the D1-G1 loop dies (OUT1
  22 uA off), X 0.49 V at 20 uA (Rout 4.73 MOhm at 0.5 V, ss_cold) and 28.5 deg of excess phase
  at tt. Not taken; the PMOS mirror has no room either (G1 0.157 V at ss_cold, 50 uA).
- **PMOS D1-G1 loop at 21-38 deg in the chain (C4-10, C4-11).** A smaller C1 (15 x 15) tops out
  near 45 deg and trades 2 uA against 50 uA; more follower-A current buys ~2 deg. Fix: a Zobel on
  IN (7 x 7 um MIM with res_high_po l 12 to VDD): 64-73 deg. With it, the follower's damping sinks
  bought < 1 deg, so 3 of the 7 were removed (idd, below).
- **D1 against both thresholds (C4-4), trials on the way to the trim.** (a) lvt pfet up-
  followers with a 2 VGS(lvt) - VSG(lvt pfet) reference: the lvt pfet moves twice as far over
  the corners (D1 - Vdsat1 at 20 uA: sf 143, tt 382, fs 620 mV, no trim) and no one gain fits
  sf, fs, ss and ff (2.7 to 9.6). (b) A trim that raises the shift with a resistor above the down
  followers' gates: the gates' node is the shifter's top, which rose by the trim: 19-29 mV below
  VDD at ss, 50 uA. (c) A trim whose current pair was one unit at each side: the pfet and nfet
  copies differ by ~5 %, which flows into the single X-side follower (0.17 uA at 2 uA): X - D1
  -52 mV at 2 uA. Fix: the X and X2 copies at 1/6 of the current through 6 Rs (equal density).
  (d) Down followers in an isolated p-well tied to their source (top node 0.2 V below VDD at
  ss, 50 uA): the D1-G1 loop got a right-half-plane pole at ff_hot, 2 uA (|T| 13,100 at 1 kHz,
  phase +145 deg at 100 kHz). Cause: G1 -> M5A -> bb -> tracking current -> t1 -> G1 is a
  positive loop of gain ~n_p/n_n whatever the tracking ratio, held below 1 before only by the
  followers' body effect. Fix: a fixed 0.3 uA a follower (xpfix) on top of the tracking current:
  gain ~0.4 at 2 uA, 74-83 deg there.
  Result (chain): D1 - Vdsat1 56-141 mV at 2-50 uA over tt, sf, fs, ss_hot, ss_cold, ff_hot
  (was -65 to +258 mV), top nodes >= 211 mV below VDD, X - D1 within 9 mV.
- **Idle side leaked into the test-mode reading.** With the followers' fixed current always on,
  an idle side's Vsh rose and its M2 leaked 8 nA at ss_hot (mirror alone, IN = 0, schematic):
  tm_terr read -0.58 points at 2 uA on ss_hot (sim ss_hot, schematic; limit 0.2). Fix: the fixed
  current is switched by su through xpsw (off while a side is idle): 0.4 nA, as the landed cell;
  tm_terr -0.035 points worst (CI run of 8c9e36c, extracted).
- **Operating points by transient fallback (extracted only).** In the CI run of 8c9e36c the gm,
  idd, noise and rout benches (and others) found their operating point only after source
  stepping failed and ngspice's transient op took over, at every corner; the same benches on the
  schematic (sim tt, --schematic) needed no fallback. No node of the extracted mirror netlists
  has a single device terminal or gates alone; the cause is not found, and the rout bench at
  ss_cold does not finish within signoff's 30 minutes.
- **idd at the row's edge.** K2 and the trim took idd to 0.4979 mA at tt (limit 0.5; idd bench,
  cell). Fix: PMOS damping sinks 7 -> 4 (see above): 0.4837 mA.
- **C_lead against the locked 10 MHz phase.** With the damped mirrors, C_lead 21 x 21 gave 13.1
  deg at ss_hot; 23 x 23 11.0 deg; 25 x 25 9.5 deg with |Gm| 1.59x its 1 MHz value (cell). Taken:
  24 x 24. The project's gm_flat row (<= 1.10) stays open: three attempts above (Cd 14, L 3
  units, the damped mirrors with a larger C_lead) show that C_lead's phase advance cannot buy the phase
  without the peak while each D1-G1 loop needs its Zobel for 60 deg.
- **The drawn shifter adds ~5 deg of mirror lag (extracted).** The clean-clone CI run of the
  reworked cells read 16.78 deg of excess phase at ss_hot and 13.84 at ss_cold (9.5 and 9.3 on the
  schematic). Mirror chain on the extracted netlists (ss, 85 C, 20 uA): NMOS path 21.4 deg at
  10 MHz against 16.0 on the schematic, the chain 34.1 against 26.2; with every wiring capacitance
  of isemo_mirn taken out of its extracted netlist, 16.4 deg. Node by node, t1b (88 fF) takes
  2.5 deg, IN and d1 ~1 deg each, t1 0.3; the NMOS cell has 1376 fF of wiring, most of it on the
  shifters' nodes (t1 139 fF, g1 110, t1b 88, t2/t3/t2b/t3b 64-80). Tried on the extracted
  netlist: C_lead 28 x 28 and 32 x 32 (15.5 and 15.4 deg at ss_hot, |Gm| 1.79-1.95x: the phase advance no
  longer reaches 10 MHz); trim bypass MIMs 30 x 30 and 12 x 12 (-2 deg, but the D1-G1 margin
  falls to 51-56 deg); 0.7 uA more in each up follower and 10 uA more in the down followers
  (margin +5 to +8 deg, lag unchanged); Cd 10 with those (-4 deg, margin 46-50 deg). Not mended:
  the shifters' nodes need a layout of their own, with the trim's Rs, bypass MIM and current
  units beside the followers; excess_phase is on signoff/pending.
  Attempt on the layout (layout/isemo_mirn.py): the shifters' rows regrouped so that t1, t1b,
  t2, t2b, t3 and t3b run only between the MIM and string row at the top and the channel that the
  up- and down-followers share (the trim's units, floors, Rs strings and bypass MIMs beside
  them; static nets run long instead). Extracted wiring: t1 139 -> 61 fF, t1b 88 -> 37, t2/t3
  81/76 -> 26/27, IN 23 -> 11; g1 unchanged at ~104 fF (most of it inside the matched array);
  the cell 89 x 231 -> 106 x 226 um. Excess phase (gm bench, signoff sim, extracted): ss_hot
  17.16 -> 14.73 deg, ss_cold 14.14 -> 11.98, tt 10.61 -> 8.72, ff_hot 10.26 -> 8.56. Still
  missed at ss_hot.
- **Start-up 23.8 us at ff_hot (extracted; limit 20 us).** Not traced on its own; with the
  start-up rework of "Dead states of the mirrors after power-up" below it reads 0 us (extracted,
  signoff sim at ff_hot). A pull-down on vfx (the switched supply of the followers' fixed current,
  floating while su is high) had moved it by 0.1 us. The CI run also noted operating points found
  only by ngspice's transient fallback in the gm, thd, stab and startup benches, and the rout
  bench at ss_cold did not finish within 30 minutes; the schematic runs at tt noted none.

## Dead states of the mirrors after power-up
- **The NMOS mirrors stayed dead after power-up at ff, 1.71 V, 0 C, and the start-up bench read
  the dead cell as settled.** Seen in runs made against the cell (not the project's benches): the
  supply current at 0.35 of the working operating point's 100 us after a 1 us ramp, Gm 0 uS; the
  same state through 40 us at ff_hot_lv (first within 2% at 64 us), at sf (99 us), at ff 1.80 V
  27 C, and with mismatch sample 2 at tt; at ff_hot, mirror A let go from G1 = K = K2 = 0 V
  stayed dead 500 us. Cause, NMOS: D1 at VDD, the up followers off, bb dead and su high, so
  nothing fed the shifter's top (t1 at 0.35 V) and the six VBN sinks held G1 at 0.1-0.3 V against
  xmcl (nfet W 0.42 L 1), which could not lift it; the K start-up (xms, nfet_01v8 W 0.42 L 4 on
  G1) then drew ~0.1 uA and took ~10 us to pull bb's ~1.8 pF of gates down by a VT. PMOS (found by
  the new release bench): G1 left at VDD while the NMOS mirror pulled IN down, discharged only by
  the ~20 nA floor, 0.82 of the op's current for ~20 us. Why the benches passed: isemo.measure
  settle took the run's last sample as the final value, so a cell dead for the whole run read
  0 us; DR-3's check was an .op with .nodeset K = 0, which ngspice leaves for the working point.
  Bench fix: the start-up bench judges each run against the working op of the same netlist and
  corner (settle --paired; a cell still outside prints the record's length, a lower bound), run 3
  reads the supply current 100 us after a 1 us ramp (row startup_late), benches/release.py holds
  each mirror's dead state for the operating point and lets it go (row startup_release), and the
  crossing ff_cold_lv (ff, 1.71 V, 0 C, passives low) joins signoff/isemo_crossings.toml.
  Circuit attempts (schematic mirrors, scratch decks; startup = 1 us ramp, release = DC supply):
  (1) xmcl's source moved from G1 to t1b: the body effect stopped t1b at 0.93 V, G1 at 0.41 V, the
  cell still dead at ff, 1.71 V, 0 C; (2) xmcl W 4 on G1: start-up within 15 us there, but the
  NMOS release at ff_hot took 20 us (K start-up) and the PMOS release 20-30 us at every corner;
  (3) xms as nfet_01v8 W 1 L 1 and a PMOS pull-down xpcl (pfet W 0.42 L 1, gate IN, G1 to VSS):
  every release and start-up within 10 us but for the NMOS release at ff, 1.71 V, 0 C (15-20 us);
  (4) taken: xms an lvt copy of M1 at 1/19 of its W/L (Iin/19 into the K start-up at any corner, M1's
  leak / 19 at idle), xmcl lvt W 1 L 0.5 (the same pull as the W 4 nfet, an eighth of its gate on
  D1), xpcl kept: every release and start-up within 10 us on the schematic. Extracted: start-up
  0 us and release 8.4 us at ff_hot (was 23.8 us), 0.68 and 8.5 us at ff_cold_lv (signoff sim);
  in the CI run of 9013aee start-up 1.02 us worst, supply current 100 us after a 1 us ramp within
  0.001 % of the op's, release 8.65 us worst, over every corner and crossing (those start-up runs
  began from preset nodes; from 0 V: see "The start-up runs began with the mirrors at their
  running values").
- **The start-up bench's reference op was itself a dead or unpowered point.** With the supplies'
  PWL ramp in the deck, an .op that Newton could not solve fell back to ngspice's transient
  solution, which followed the ramp from 0 V: -13.8 uA of supply current at ff_cold_lv (the
  earlier cells, schematic); with the supplies held flat the same cells' op still held NMOS
  mirror A dead (K at -0.48 V, the outputs at -40.8 and +36.7 uA). Fix: the PWL starts at vdd
  for the op (k0 = 1) and at 0 V for the transients; an op with any NMOS K or K2 below 0.45 V or
  a PMOS K within 0.4 V of VDD gives no reference and fails the run. The earlier cells at
  ff_cold_lv now fail the bench; the release bench, whose supply is DC, read 25 us (a lower
  bound: still dead at the end) for both NMOS mirrors there.

## Top level and switches (isemo.spice, isemo_tg, isemo_tmctl)
- **SOP/SON first sized 20/0.5.** At 50 uA on ss_cold the switch dropped 22.0 mV, over DR-2's
  20 mV (the switch alone, sink direction, schematic, scratch deck). Fix: 30/0.5: 15.0 mV (PN)
  and 16.6 mV (PP) at 50 uA on ss_cold (tm bench, drop_pn_mv / drop_pp_mv), 19.0 mV on ss_hot
  (the switch alone, source direction); off conductance under 0.01 nS at every corner (the
  reading is ngspice's gmin floor).
- **SA/SB drop stated as under 60 mV.** That held only at rest at tt: the 1/0.5 switch drops 55 mV
  at rest and 83 mV at the 300 mVpp input's peak at tt, 95 and 150 mV on ss_hot, where IN sits at
  0.48 V (DC sweep of the input, whole cell in its load, schematic, by hand). It is in series with
  the pair's drain, a current source, so it moves only that drain. Fix: the comment states the
  measured drops. Not run: the pair's headroom on ss_hot with those 150 mV at its drain.
- **TM pull-down stated as 1-2 uA.** The 0.42/8 nfet draws 7.0 uA at tt, 4.4-7.6 uA over the four
  corners, with TM driven high (isemo_tmctl alone, .op by hand, schematic); in test mode only.
  Fix: the comment states it.
- **Bias start-up figures restated** (blk_isemo_bias.sp and copies at the other corners,
  schematic): start-up pull-up 0.50-0.91 uA, 11-14% of the core current (the comment said
  12-14%); the least current back into VBN below the running point 0.63 uA at ss_hot, 0.66 uA at
  ss_cold, 0.74 uA at tt (the comment said > 0.7 uA); ST 11.4-19.5 mV when running; 7.6-12.2 uA
  back into VBN at VBN = 0, 3.4-5.9 uA of it from MS1 (the comment said 8-12 uA from MS1).

## Drawn mirrors (layout/)
- **PMOS matched units as half-width fingers.** Two W 2.05 fingers for each W 4.1 unit raised
  mirp_terr at 2 uA, ff_hot, from 0.23 % to 0.58 % (limit 0.5 %) on the extracted layout, and
  from 0.27 % to 0.71 % on a schematic with the same split: the narrow finger is another device
  to the models. Fix: the PMOS array is drawn in whole units (3 x 4 map); the NMOS array keeps
  half fingers of W 1.25 (its row moved by under 0.01 %).
- **Isolated p-wells and Magic's latch-up check.** Magic's deep n-well rule wants every n
  diffusion within 1.68 um of a p-tap contact (its message cites 15 um). Fix: each down-follower
  strip has a full-height p-tap on both sides.
- **Device probes inside the mirrors void an extracted run.** The extracted netlists number their
  devices anew, so the terr bench's @m probes of xm1a and xm2a (VDS - Vdsat margins) failed once
  the layout key was set. Fix: the margins are read off bench replicas of one unit whose gate and
  drain follow the cell's nets through unity VCVSs (benches/terr.sp); inner net names survive
  extraction, so v(xdut.xmn_b.g1) and the like still serve.
- **What extraction moved** (CI run of commit 06b5f44 against the schematic runs of the same
  cells): excess phase +1.2 to +1.6 deg (tt 7.85 -> 9.08, ss_hot 10.06 -> 11.65, ff_hot 9.43 ->
  10.59; ff_hot_lv 10.24 -> 11.44, sf 20.4 -> 22.5 deg), from the wiring's 417 fF (isemo_mirn)
  and 584 fF (isemo_mirp) on the loops' nodes; the input step (stability run 1) 52.9 -> 57.0% at
  ss_cold. Every row that held on the schematic still holds; ss_hot keeps 0.35 deg of the excess
  phase's 12. The whole cell's operating point at 0 C converges less often by Newton (see the
  tm chords under Benches).

## Benches and measurement
- **Stability run 2 measured nothing (C4-5, C4-22).** Read against the output current's settled
  change (1-3 nA), run 2 gave 20,229-29,622 %; read against X's own settled change (~11 uV after
  the load-reference step) 1,700-3,700 % whether or not C_K was in place; X's ring after that
  step read 0.017-0.021 % with and without C_K, since the output moves through the load's
  10 kOhm || 2 pF. Fix: run 2 steps both pads 50 mV in 1 ns in test mode and judges each mirror's
  X by its second extremum over its first: 1.63 % at tt and 1.67 % at ss_hot with C_K, 34.4 % and
  32.7 % with xck, xck2 and the PMOS xck removed in a scratch copy (sim tt, sim ss_hot,
  schematic). K2's loop does not show in run 2 (with only C_K2 removed it read 1.62 %); loop_pm
  judges it (26.7 deg without C_K2). On the extracted mirrors (clean-clone CI run of 8c9e36c) run 2
  reads 11.1-14.2 % on the NMOS X: the drawn K loop is less damped (53.5 deg at 2 uA in test mode);
  not mended, on signoff/pending.
- **`make main` stopped at the first bench with a missed row.** `signoff sim` exits 1 when a row
  is missed and 2 when a bench cannot run; the target stopped on either. Fix: every bench runs,
  the ones with a missed row are listed, and only an exit 2 fails the target.
- **.noise stops short of 30 MHz.** A dec 20 sweep from 1 kHz ends on its last grid point,
  28.2 MHz, and the integrated total stops there. Fix: benches/noise.sp adds the stretch to
  30 MHz at the last point's density.
- **A subcircuit parameter named ln.** isemo_tg's length parameter `ln` is ngspice's natural-log
  function, so every device failed to evaluate ("Expression err: ln"). Fix: nl and pl.
- **The test-mode probe saw another tester.** tm_terr read -0.16 to -0.22 points at 2 uA on
  every corner: the tester pin's 100 MOhm termination in benches/tm.sp takes 2.6-2.9 nA at the
  mirror input's 0.26-0.29 V, and the internal probe had no such resistor (found by removing it:
  -0.03 / -0.08 points left, the NMOS mirror's idle leak). Fix: the probe gets the same 100 MOhm,
  so both paths see the same tester: -0.035 points at tt, -0.082 at ff_hot.
- **A deck's own .temp.** signoff sets each corner's temperature; a deck's `.temp 27` overrode it
  and signoff refused the run. Fix: no .temp in the benches.
- **Overshoot read with too long a time step.** With a 2 ns maximum step the stab bench read the
  mirror loops' ringing (near 150 MHz) up to 9 points high. Fix: 0.25 ns, each run ending 2.5 us
  after its step.
- **Start-up read as 30 us at the ss_cold_hv crossing.** Trapezoidal integration left the supply
  current alternating between two values on successive samples after the ramp's end, so it
  never settled within 2%. Fix: gear integration in benches/startup.sp: the current is flat
  (384.5 uA there) and the worst settling over the four corners and six crossings is 3.30 us
  (ss_cold, schematic).
- **Rout chords of the test mode read 5 MOhm for 490 at ss_cold (extracted mirrors).** Each
  chord's two pad currents came from fresh operating points; at 0 C the whole cell's operating
  point often fails Newton, gmin and source stepping, and ngspice falls back to a transient
  operating point whose residue (about 2 nA at VSP and 17 nA at VTMI, pins that draw nothing)
  is 100 times the chord's 0.2 nA. A DC sweep with each point solved from its neighbour fails
  too, now and then, under signoff's settings. Fix: benches/tm.sp fits a line to an 11-point
  sweep of each chord and leaves out each point with more than 10 pA at VSP or VTMI
  (chord_points_used is printed; fewer than five fail the row). Each such point first runs
  ngspice's gmin stepping, so the bench took 23-29 min at ss_cold, the whole CI's longest job;
  at reltol 3e-6 instead of 1e-6 no sweep point of a trial chord fell back (0.47-0.60 V, ss_cold,
  by hand), its converged points agreed within 2 fA, and the run took 13.8 min alone; the six
  chords read -0.11, -0.03, -3.46, -0.49, -0.07, -3.14% against -0.56, 0.00, -5.13, -0.03,
  0.15, -3.54% at 1e-6 (`signoff sim ... tm --corner ss_cold`, extracted): about 2 points of
  numerical spread at 0 C, against the row's 10. The bench runs at 3e-6.
- **Run 2 of the stab bench judged against its own settled change.** The load reference step
  moves the output's settled current by only 1-3 nA, while the output capacitance's displacement
  current during the 5 ns edge is about 0.4 uA, so the figure reads 21,000-31,000% (tt, ss_cold)
  and keeps the stability row missed for a reason other than the mirrors' damping. Kept as it is
  (the row's figure); the stability row stays on signoff/pending.

- **CI failed on a time-out (the run of 450ea92).** Both whole-cell configurations ran at once,
  each with -j of all eight cores; with the release bench and the ff_cold_lv crossing added, the
  tm bench at ss_cold ran past signoff's 30 minutes, so tm_terr had no value (SIGNOFF FAIL), and
  stab and rout at ss_cold and rout at ss_cold_lp timed out too. Fix: each configuration gets
  half the cores (Makefile, SIGNOFF_JOBS) and tm, stab and rout 60 minutes. Tried and not kept:
  .nodeset at running values in the tm deck, which made its ss_cold operating points slower
  (one more transient fallback in the first eight analyses). The clean-clone run of 9013aee took
  77 minutes (target 30); that of f09cbf2, with the same cells and time-outs, 36 minutes.
- **Operating points by ngspice's transient fallback, now only where the slow devices are cold.**
  In the CI run of 9013aee the fallback was noted in gm, thd, stab, tm and rout at ss_cold, in
  rout at ss_cold_lp, ss_cold_hv and ff_cold_lv, and in the start-up bench's op at ss_cold_lp and
  ss_cold_hv; before the dead-state rescues it was noted at every corner. The start-up bench's
  ops there passed its dead-state check (every K at running level), and the figures at those
  corners agree with their neighbours, but the cause of the failed gmin and source stepping at
  the cold corners is not found. No second state or floating node shows in the gm bench's op at
  ss (extracted mirrors, the CI run's deck of 610c4a6 at .temp 0, 5 and 10 by hand): Newton
  converges at 5 C and falls back at 0 and 10 C, and each of the 3,426 node voltages at 5 C lies
  within 0.21 mV of the mean of its 0 and 10 C values; the fallback's residue is 0.06 nA at the
  input sources at 0 C (10 nA at 10 C).
- **The start-up runs began with the mirrors at their running values.** Cause: the .nodeset lines
  that steer benches/startup.sp's reference operating point onto the working side are, under uic,
  also ngspice's initial condition for the transient, so each run started all four mirrors' loop
  nodes at running level with VDD at 0 V, and the rows startup and startup_late timed no power-up
  (0 us at tt, 1.02 us worst over the corners, 0.73 us over the crossings, from the clean-clone CI
  run of 9013aee). Shown by the check the deck now makes (start_max_mv_N, the largest |V| at t = 0
  of the nodes that the .nodeset lines name; above 5 mV the bench fails): on the deck as it was,
  run 1 started xdut.xmp_a.g1 at 989 mV, run 2 xdut.xmp_b.g1 at 842 mV, run 3 at 960 mV, and the
  bench failed (`signoff sim signoff/isemo.toml startup --corner tt`, extracted mirrors). Fix: the
  .nodeset values scale with k0, as the flat supplies of the operating point do: running values
  for the op, 0 V for the transients, which now start every preset node within 0.9 mV of 0 V.
  Start-up from 0 V after the 10 us ramp: 2.89 us at tt, 3.84 us worst over the corners (ss_cold),
  2.87 us over the crossings (ss_cold_lp); 0 us after the 1 ms ramp everywhere (`signoff sim`
  startup at the four corners and the seven crossings, extracted mirrors; the same in the
  clean-clone CI run of f09cbf2). No circuit change.

## Model (isemo/model.py)
- **Model noise 17% above the transistors' at tt (252.9 against 211.3 uV extracted; +7.8 to
  +26.5% over the corners, schematic).** Cause: each side's mirror output noise was divided by the
  low-frequency Gm, while the noise bench refers each frequency by the cell's gain 2 T(f) g(f);
  the mirrors' T(f) scales signal and noise alike, the V-I's g(f) (1.34x by 25 MHz) the signal
  only. Second cause, at the other corners: the mirror chain's noise run was biased at 20 uA,
  not at the V-I's side current at zero input (16.1 uA ss_cold, 25.6 uA ff_hot). Fix: the mirror
  noise referred to its own input and divided by g(f), the run biased at the V-I's own side
  current: 210.51 against 211.3 uV at tt (-0.37%, model bench, extracted mirrors), -0.41 to
  -1.27% at the other corners (schematic mirrors). Review case C3-12.
- **The model's transistor THD ran at 1.8 V at every corner.** The thd deck that the model bench
  reuses sets `.param vdd=1.8` after the corner's header, and the last value wins. Fix: the model
  drops that line, so the corner's supply holds. At tt (1.8 V) nothing moved.
- **The model bench stopped at its thd deck after the test-mode logic was generated from the
  flow.** The bench's fixture drives TM and RST_N through kit inverters, which the hand-wired
  isemo_tmctl had carried into the netlist and the flow's does not. Fix: the model bench lists
  sky130_fd_sc_hd__inv_1 among its cells (signoff/isemo.toml).

## Tests
- **Two test cases were never in the repository.** tests/cases/truncated.raw and garbled.raw
  fell under .gitignore's `*.raw`, so in a clone the raw reader's tests passed on a missing file,
  not on the faults the cases hold. Fix: both cases committed under a name that .gitignore does
  not catch (truncated_raw.txt, garbled_raw.txt: the reader does not go by the ending), and the
  test first asserts that the case exists and matches the reader's message for that fault.
- **A [[goal]] on the model's noise difference could not be judged.** signoff's goals see only
  the rows' figures, and no row used model.vn_diff_pct ("this run measured no figure
  model.vn_diff_pct", clean-clone CI run of commit 35c9deb). Fix: a row of the project's own,
  model_noise in signoff/isemo.toml, at tt.
