ISEMO stab loops: return ratio and phase margin of each IAFCM loop, normal and test mode
* ==================================================================================================
* stab_loops.sp: return ratio and phase margin of each IAFCM loop, the stab bench's post step
* ==================================================================================================
* Run by benches/stab_loops.py, the stab bench's post step, in that run's folder and at its
* corner; not a bench of its own. The product cell has no place for a loop-breaking probe (no
* ideal element in the IP), so this deck simulates a probe copy of the whole cell, isemo_lp, in
* which NMOS_A and PMOS_A are probe copies of the mirror SCHEMATICS (cells/isemo_mirn.spice,
* cells/isemo_mirp.spice), written by stab_loops.py at run time into loops_cells.spice. Each
* copy has two loops broken between a net and every transistor gate on it:
*   n_d1g1: NMOS D1 (M1's drain) | gates on D1 (the up-followers of the G1 shifter, the lifter)
*   n_k   : NMOS X (M2's drain)  | gates on X (the up-follower of the M5K-gate shifter)
*   p_d1g1: PMOS IN = D1         | gates on IN (follower A of the G1 shifter)
*   p_k   : PMOS X               | gates on X (follower A' of the M5K-gate shifter)
* Each break carries a 0 V source vlp_L from the net (r_L, return side) to the gates (f_L,
* forward side) and a 0 A source ilp_L into r_L: the DC point is the cell's own. Run V: 1 V ac
* in vlp_L; run I: 1 A ac in ilp_L (Middlebrook's double injection, in Tian's single probe).
* isemo.measure loop takes Tv = -v(r)/v(f) from run V and Ti = i_r/i_f from run I and prints
* the phase margin at the loop's unity-gain frequency. The rest of the cell (bias, V-I,
* NMOS_B, PMOS_B, switches) is the run's cells.spice: schematic or extracted, as the stab run.
* lp_dg1_n_mv, lp_dg1_p_mv: G1 of the probe copy against G1 of the other side's mirror at the
* normal-mode DC point (equal inputs), in mV; stab_loops.py stops if either exceeds 5 mV.
* Normal mode is stab run 1's DC state (inputs at 0.85 V through the 100 Ohm leads, outputs
* into isemo_load); test mode is run 3's (TM high, ITA = ITB = 20 uA, pads at 0.85 V).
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
+ r_n_d1g1 f_n_d1g1 r_n_k f_n_k r_p_d1g1 f_p_d1g1 r_p_k f_p_k isemo_lp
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
vlp_n_d1g1 f_n_d1g1 r_n_d1g1 dc 0 ac 0
ilp_n_d1g1 0 r_n_d1g1 dc 0 ac 0
vlp_n_k f_n_k r_n_k dc 0 ac 0
ilp_n_k 0 r_n_k dc 0 ac 0
vlp_p_d1g1 f_p_d1g1 r_p_d1g1 dc 0 ac 0
ilp_p_d1g1 0 r_p_d1g1 dc 0 ac 0
vlp_p_k f_p_k r_p_k dc 0 ac 0
ilp_p_k 0 r_p_k dc 0 ac 0

.control
set num_threads=1
* the probe copies keep the cell's DC point: in normal mode NMOS_A (probe) and NMOS_B (the
* run's own cell) sit at the same gate voltage, as do PMOS_A and PMOS_B
op
let dg1n = 1e3 * (v(xdut.xmn_a.g1) - v(xdut.xmn_b.g1))
let dg1p = 1e3 * (v(xdut.xmp_a.g1) - v(xdut.xmp_b.g1))
echo "lp_dg1_n_mv = $&dg1n"
echo "lp_dg1_p_mv = $&dg1p"
foreach mode nm tm
  foreach lp n_d1g1 n_k p_d1g1 p_k
    alter vlp_$lp acmag = 1
    ac dec 20 100k 10g
    let vr_re = real(v(r_$lp))
    let vr_im = imag(v(r_$lp))
    let vf_re = real(v(f_$lp))
    let vf_im = imag(v(f_$lp))
    wrdata loop_{$lp}_{$mode}_v.dat vr_re vr_im vf_re vf_im
    alter vlp_$lp acmag = 0
    alter ilp_$lp acmag = 1
    ac dec 20 100k 10g
* the current into the forward side flows from r through vlp_L into f: -i(vlp_L)
    let if_re = -real(i(vlp_$lp))
    let if_im = -imag(i(vlp_$lp))
    wrdata loop_{$lp}_{$mode}_i.dat if_re if_im
    alter ilp_$lp acmag = 0
  end
* after the normal-mode pass, test mode for the next one
  alter vtmi dc = 0
  alter iita dc = 20u
  alter iitb dc = 20u
end
.endc
.end
