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

## Benches and measurement
- **.noise stops short of 30 MHz.** A dec 20 sweep from 1 kHz ends on its last grid point,
  28.2 MHz, and the integrated total stops there. Fix: benches/noise.sp adds the stretch to
  30 MHz at the last point's density.
- **A subcircuit parameter named ln.** isemo_tg's length parameter `ln` is ngspice's natural-log
  function, so every device failed to evaluate ("Expression err: ln"). Fix: nl and pl.
- **A deck's own .temp.** signoff sets each corner's temperature; a deck's `.temp 27` overrode it
  and signoff refused the run. Fix: no .temp in the benches.
