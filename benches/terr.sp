ISEMO terr: systematic transfer error of each mirror, 2 to 50 uA, output at 0.85 V
* Each mirror alone, biased by its own isemo_bias as in the cell:
*  - NMOS mirror xmn: IN fed from the bench current iin; OUT1 forced at 0.85 V (ammeter vo1);
*    OUT2 into its next stage, a PMOS mirror xmp2, through ammeter vo2 (that mirror's output
*    is forced at 0.85 V too);
*  - PMOS mirror xmp: IN drained by the bench current iinp (the input finds its own level,
*    about VDD - 0.3 V); OUT forced at 0.85 V (ammeter vpo).
* terr_pct = 100 (Iout - Iin) / Iin at 2, 5, 10, 20, 35, 50 uA for NMOS OUT1, NMOS OUT2 and
* PMOS OUT (18 values); terr20_n_pct (NMOS OUT1) and terr20_p_pct (PMOS OUT) at 20 uA for the
* mismatch rows. reltol 1e-6: 0.5% of 2 uA is 10 nA.
* Headroom at 2, 20 and 50 uA (DR-5, DR-6):
*  - d1_margin_mv: M1's VDS - Vdsat of the NMOS mirror, then VSD - |Vdsat| of the PMOS mirror's
*    M1 (a pfet), in mV (row terr_d1_margin);
*  - top_headroom_mv: VDD minus each top node of the NMOS mirror's shifters, t1 (D1 side), t2
*    (X side) and, where the mirror regulates OUT2 with a loop of its own, t3 (X2 side), in mV
*    (row terr_top_headroom). t3 is read through the node name xmn.t3, which rt3 ties through
*    1 TOhm to -1 V: where the mirror has t3 (fed with uA) that is a few pA, and where it has
*    none, xmn.t3 is rt3's own node at -1 V, and no t3 figure is printed.
*  - k_n_v and k_p_v (each loop's output K), g1_p_v (the PMOS mirror gate), and the margins
*    VDS - Vdsat of NMOS M2 and VSD - |Vdsat| of PMOS M2, in mV: dsat_m2n_mv, dsat_m2p_mv (no row).
* Vdsat is ngspice's own (the BSIM4 instance's vdsat). The mirrors may be extracted netlists,
* whose devices are renumbered, so each M1 and M2 is read off a bench replica of one unit (rn1,
* rn2, rp1, rp2) at the device's own bias: its gate and drain follow the cell's own nets through
* unity VCVSs, so it loads nothing and has the unit's VGS and VDS. The replicas' W and L are the
* cells' matched units (isemo_mirn: nfet_01v8_lvt W 2.5 L 5; isemo_mirp: pfet_01v8 W 4.1 L 2.7):
* keep them equal.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.param vdd=1.8
.option num_threads=1
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd  vdd  0 {vdd}
xbias vdd 0 vbp vbn isemo_bias
* NMOS mirror: input current sourced into IN from VDD by the bench
iin vdd in 20u
xmn vdd 0 vbp vbn in o1 o2 isemo_mirn
vo1 vo 0 0.85
vm1 vo o1 0
vm2 p2in o2 0
xmp2 vdd 0 vbp vbn p2in po2 isemo_mirp
vpo2 po2 0 0.85
* PMOS mirror alone: its input current drained by the bench
iinp pin 0 20u
xmp vdd 0 vbp vbn pin po isemo_mirp
vpo po 0 0.85
* replicas of one unit of M1 and M2 of each mirror, for the Vdsat margins
ern1d rn1d 0 xmn.d1 0 1
ern2d rn2d 0 xmn.x 0 1
erng  rng  0 xmn.g1 0 1
xrn1 rn1d rng 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrn2 rn2d rng 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
erp1d rp1d 0 pin 0 1
erp2d rp2d 0 xmp.x 0 1
erpg  rpg  0 xmp.g1 0 1
xrp1 rp1d rpg vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xrp2 rp2d rpg vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
* the NMOS mirror's X2-side shifter top, where it has one
vt3 t3mark 0 -1
rt3 xmn.t3 t3mark 1e12

.control
set num_threads=1
save i(vm1) i(vm2) i(vpo) v(xmn.k) v(xmp.k) v(xmn.t1) v(xmn.t2) v(xmn.t3) v(xmp.g1) v(vdd)
save @m.xrn1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrn2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrp1.msky130_fd_pr__pfet_01v8[vds] @m.xrp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrp2.msky130_fd_pr__pfet_01v8[vds] @m.xrp2.msky130_fd_pr__pfet_01v8[vdsat]
foreach iu 2e-6 5e-6 10e-6 20e-6 35e-6 50e-6
  alter iin dc = $iu
  alter iinp dc = $iu
  op
  let en = 100 * (i(vm1) - $iu) / $iu
  let en2 = 100 * (i(vm2) - $iu) / $iu
  let ep = 100 * (i(vpo) - $iu) / $iu
  echo "terr_pct = $&en"
  echo "terr_pct = $&en2"
  echo "terr_pct = $&ep"
  if $iu = 20e-6
    echo "terr20_n_pct = $&en"
    echo "terr20_p_pct = $&ep"
  end
  if $iu = 2e-6 | $iu = 20e-6 | $iu = 50e-6
    let kn = v(xmn.k)
    let kp = v(xmp.k)
    let g1p = v(xmp.g1)
    let m1n = 1000 * (@m.xrn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let m2n = 1000 * (@m.xrn2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let m1p = 1000 * (abs(@m.xrp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrp1.msky130_fd_pr__pfet_01v8[vdsat]))
    let m2p = 1000 * (abs(@m.xrp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrp2.msky130_fd_pr__pfet_01v8[vdsat]))
    let h1 = 1000 * (v(vdd) - v(xmn.t1))
    let h2 = 1000 * (v(vdd) - v(xmn.t2))
    let h3 = 1000 * (v(vdd) - v(xmn.t3))
    echo "iin_ua = $iu"
    echo "k_n_v = $&kn"
    echo "k_p_v = $&kp"
    echo "g1_p_v = $&g1p"
    echo "dsat_m2n_mv = $&m2n"
    echo "dsat_m2p_mv = $&m2p"
    echo "NMOS M1, then PMOS M1:"
    echo "d1_margin_mv = $&m1n"
    echo "d1_margin_mv = $&m1p"
    echo "NMOS shifter tops t1, t2 (and t3):"
    echo "top_headroom_mv = $&h1"
    echo "top_headroom_mv = $&h2"
    if v(xmn.t3) > 0
      echo "top_headroom_mv = $&h3"
    end
  end
end
.endc
.end
