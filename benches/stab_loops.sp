ISEMO stab loops: return ratio and phase margin of each IAFCM loop, normal and test mode
* ==================================================================================================
* stab_loops.sp: return ratio and phase margin of each IAFCM loop, the stab bench's post step
* ==================================================================================================
* Run by benches/stab_loops.py, the stab bench's post step, in that run's folder and at its
* corner; not a bench of its own. The product cell has no place for a loop-breaking probe (no
* ideal element in the IP), so this deck simulates a probe copy of the whole cell, isemo_lp, in
* which NMOS_A and PMOS_A are probe copies of the mirrors AS THE STAB RUN SIMULATES THEM (the
* subcircuits of the run's cells.spice: extracted netlists in an extracted run, schematics in a
* --schematic one), written by stab_loops.py at run time into loops_cells.spice. Each copy has
* its loops broken between a net and every transistor gate on it:
*   n_d1g1: NMOS D1 (M1's drain) | gates on D1 (the up-followers of the G1 shifter, the lifter)
*   n_k   : NMOS X (M2's drain)  | gates on X (the up-follower of the M5K-gate shifter)
*   n_k2  : NMOS X2 (M2' drain)  | gates on X2 (the up-follower of the M5K2-gate shifter); only
*           where the NMOS mirror regulates OUT2's cascode with a loop of its own
*   p_d1g1: PMOS IN = D1         | gates on IN (follower A of the G1 shifter)
*   p_k   : PMOS X               | gates on X (follower A' of the M5K-gate shifter)
* stab_loops.py fills in the fields marked by at-signs below: the loops' names, their ports r_L
* and f_L on isemo_lp, their probe sources, and its STATES.
* Each break carries a 0 V source vlp_L from the net (r_L, return side) to the gates (f_L,
* forward side) and a 0 A source ilp_L into r_L: the DC point is the cell's own. Run V: 1 V ac
* in vlp_L; run I: 1 A ac in ilp_L (Middlebrook's double injection, in Tian's single probe).
* isemo.measure takes Tv = -v(r)/v(f) from run V and Ti = i_r/i_f from run I and gives the phase
* margin at the loop's unity-gain frequency. The rest of the cell (bias, V-I, NMOS_B, PMOS_B,
* switches) is the run's cells.spice, as the stab run.
* States: nm, stab run 1's DC state (normal mode, inputs at 0.85 V through the 100 Ohm series resistors,
* outputs into isemo_load); tm2u, tm20u, tm50u, test mode (TM high) with the tester currents
* ITA = ITB = 2, 20 and 50 uA into the NMOS mirrors' inputs (PMOS_A takes NMOS_A's OUT2), pads
* at 0.85 V. lp_dg1_n_mv, lp_dg1_p_mv: G1 of the probe copy against G1 of the other side's
* mirror in each state (equal inputs), in mV; stab_loops.py stops if either exceeds 5 mV.
.include loops_header.spice
.include cells.spice
.include loops_cells.spice
.include $ROOT/benches/isemo_load.spice

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.85
vsp sp 0 0.85
vsn sn 0 0.85
xsrc sp sn inp inn 0 isemo_src
vtmi tmi 0 {vdd}
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn
@LOOP_PORTS@
+ isemo_lp
iita 0 ita dc 0
iitb 0 itb dc 0
rita ita 0 100meg
ritb itb 0 100meg
vpadp padp 0 0.85
vpadn padn 0 0.85
vap outp lp 0
van outn ln 0
xload lp ln vref vddl 0 isemo_load

* loop probes: V(f) - V(r) = the voltage injection; the current injection flows into r
@LOOP_PROBES@

.control
set num_threads=1
set states = ( @STATES@ )
set currents = ( @CURRENTS@ )
foreach k @STATE_INDICES@
  set st = $states[$k]
  set iu = $currents[$k]
* test mode from the second state on, with the tester's currents
  if $k > 1
    alter vtmi dc = 0
    alter iita dc = $iu
    alter iitb dc = $iu
  end
* the probe copies keep the cell's DC point: NMOS_A (probe) and NMOS_B (the run's own cell)
* sit at the same gate voltage, as do PMOS_A and PMOS_B
  op
  let dg1n = 1e3 * (v(xdut.xmn_a.g1) - v(xdut.xmn_b.g1))
  let dg1p = 1e3 * (v(xdut.xmp_a.g1) - v(xdut.xmp_b.g1))
  echo "state $st: ITA = ITB = $iu A (0: normal mode)"
  echo "lp_dg1_n_mv = $&dg1n"
  echo "lp_dg1_p_mv = $&dg1p"
  foreach lp @LOOPS@
    alter vlp_$lp acmag = 1
    ac dec 20 100k 10g
    let vr_re = real(v(r_$lp))
    let vr_im = imag(v(r_$lp))
    let vf_re = real(v(f_$lp))
    let vf_im = imag(v(f_$lp))
    wrdata loop_{$lp}_{$st}_v.dat vr_re vr_im vf_re vf_im
    alter vlp_$lp acmag = 0
    alter ilp_$lp acmag = 1
    ac dec 20 100k 10g
* the current into the forward side flows from r through vlp_L into f: -i(vlp_L)
    let if_re = -real(i(vlp_$lp))
    let if_im = -imag(i(vlp_$lp))
    wrdata loop_{$lp}_{$st}_i.dat if_re if_im
    alter ilp_$lp acmag = 0
  end
end
.endc
.end
