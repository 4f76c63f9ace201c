ISEMO tm: test mode, pad readings against the internal probe
* ==================================================================================================
* tm.sp: test-mode pad readings against an internal probe, pad switch drops, Rdc against Rac
* ==================================================================================================
* Test mode (TM high, RST_N high), both pads forced at 0.85 V. Side A is read with ITB = 0: PADN
* gives NMOS_A out1 (a sink), PADP the NMOS_A out2 -> PMOS_A chain (a source). Side B is read
* with ITA = 0: PADP gives NMOS_B out1 (a sink), PADN the NMOS_B out2 -> PMOS_B chain (a source).
* The internal probe is the read side's chain alone in the same deck (its own isemo_bias, an
* isemo_mirn whose OUT2 feeds an isemo_mirp), fed by an equal tester current through the same
* 100 MOhm tester termination, its outputs forced at the pad voltage through ammeters; one
* probe serves both sides, as side A and side B are the same chain. terr_diff_pts = pad error
* minus probe error, in points of 100 (Iout - Iin)/Iin, at 2, 20 and 50 uA, both pads, side A
* then side B (12 values). drop_*_mv: each pad switch's drop (side A).
* tm_rout: with ITA = ITB = 20 uA, for each pad in turn (the other held at 0.85 V), Rdc from the
* DC pad currents at two forced voltages against Rac, 1/Re(I(pad)) from .ac at 10 Hz at the
* chord's own midpoint (as benches/rout.sp takes it): chords 0.5/0.6, 0.8/0.9 and 1.1/1.2 V,
* so the rout row's window ends are read too. rout_dev_pct = 100 (Rdc - Rac)/Rac (6 values);
* rout_dc_mohm is each chord's Rdc. A chord over the whole window (0.5/1.2 V at ss_hot read -27%
* against the .ac value at 0.85 V) measures the curvature of I(V), not the tester's error, so
* each chord is compared at its own midpoint. reltol 3e-6 and a small abstol: a 0.1 V chord of a
* 100 MOhm output moves 1 nA in 20 uA (at ss_cold the converged sweep points agree with those at
* reltol 1e-6 within 2 fA, and at 1e-6 more of them fall back to the transient operating point). Rdc is the slope of a line fitted to a DC sweep of the
* pad over the chord in 10 mV steps (11 points), each point solved from its neighbour. At 0 C
* the whole cell's operating point does not always converge by Newton and ngspice then falls
* back to a transient operating point, whose residue (about 2 nA at VSP and 17 nA at VTMI, pins
* that draw nothing) swamped the chord's 0.2 nA (5 MOhm read for 490 MOhm at ss_cold). Points
* with more than 10 pA at VSP or VTMI are left out of the fit (chord_points_used); fewer than
* five left fail the row.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1
.option reltol=3e-6 abstol=1e-15 vntol=1e-9

vdd  vdd  0 {vdd}
vsp sp 0 0.85
vsn sn 0 0.85
xsrc sp sn inp inn 0 isemo_src
vtmi tmi 0 0
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
iita 0 ita 20u
iitb 0 itb 0
rita ita 0 100meg
ritb itb 0 100meg
rop outp vref 10k
ron outn vref 10k
vref vref 0 0.85
vpadp padp 0 dc 0.85 ac 1
vpadn padn 0 dc 0.85 ac 0

* internal probe: the read chain alone, fed as the pad path is: the same tester current with
* the same 100 MOhm tester termination (which takes about 2.8 nA at the input's 0.28 V)
xpb vdd 0 pvbp pvbn isemo_bias
ipin vdd pin 20u
rpin pin 0 100meg
xpn vdd 0 pvbp pvbn pin po1 po2 isemo_mirn
xpp vdd 0 pvbp pvbn po2 pop isemo_mirp
vpo1 po1 0 0.85
vpop pop 0 0.85

.control
set num_threads=1
* side A: ITA = I, ITB = 0; PADN is NMOS_A out1 (sink), PADP is PMOS_A (source)
foreach iu 2e-6 20e-6 50e-6
  alter iita dc = $iu
  alter ipin dc = $iu
  op
  let en_pad = 100 * (-i(vpadn) - $iu) / $iu
  let ep_pad = 100 * (i(vpadp) - $iu) / $iu
  let en_prb = 100 * (-i(vpo1) - $iu) / $iu
  let ep_prb = 100 * (i(vpop) - $iu) / $iu
  let dn = en_pad - en_prb
  let dp = ep_pad - ep_prb
  let dropn = (v(padn) - v(xdut.on)) * 1e3
  let dropp = (v(padp) - v(xdut.op)) * 1e3
  echo "terr_diff_pts = $&dn"
  echo "terr_diff_pts = $&dp"
  echo "terr_padn_pct = $&en_pad"
  echo "terr_padp_pct = $&ep_pad"
  echo "drop_pn_mv = $&dropn"
  echo "drop_pp_mv = $&dropp"
end
* side B: ITA = 0, ITB = I; PADP is NMOS_B out1 (sink), PADN is PMOS_B (source)
alter iita dc = 0
foreach iu 2e-6 20e-6 50e-6
  alter iitb dc = $iu
  alter ipin dc = $iu
  op
  let en_pad = 100 * (-i(vpadp) - $iu) / $iu
  let ep_pad = 100 * (i(vpadn) - $iu) / $iu
  let en_prb = 100 * (-i(vpo1) - $iu) / $iu
  let ep_prb = 100 * (i(vpop) - $iu) / $iu
  let dn = en_pad - en_prb
  let dp = ep_pad - ep_prb
  echo "terr_diff_pts = $&dn"
  echo "terr_diff_pts = $&dp"
  echo "terr_b_padp_pct = $&en_pad"
  echo "terr_b_padn_pct = $&ep_pad"
end
* tm_rout: both sides at 20 uA; PADP first (PADN held at 0.85 V), then PADN. Values that must
* outlive an analysis's plot are kept as strings (set); the pad current is the small difference
* of a sink and a source at the pad, so its six digits hold the chord's nA.
alter iita dc = 20e-6
alter iitb dc = 20e-6
foreach pad vpadp vpadn
  alter $pad ac = 1
  foreach vlo 0.5 0.8 1.1
    let vmid = $vlo + 0.05
    let vhi = $vlo + 0.1
    set vmid = $&vmid
    set vhi = $&vhi
    alter $pad dc = $vmid
    ac lin 1 10 10
    let rac = 1 / abs(real(i($pad)))
    set rac = $&rac
    dc $pad $vlo $vhi 0.01
    let kk = vector(length(i($pad)))
    let vv = $vlo + 0.01 * kk
    let ii = i($pad)
    let ok = (abs(i(vsp)) lt 1e-11) * (abs(i(vtmi)) lt 1e-11)
    let nok = mean(ok) * length(ok)
    if nok < 5
      echo "tm: only $&nok of the chord's points converged" 
      echo "rout_dev_pct = 1e6"
    end
    let mv = mean(ok * vv) / mean(ok)
    let mi = mean(ok * ii) / mean(ok)
    let slope = mean(ok * (vv - mv) * (ii - mi)) / mean(ok * (vv - mv) * (vv - mv))
    let rdc = 1 / abs(slope)
    echo "chord_points_used = $&nok"
    let dev = 100 * (rdc - $rac) / $rac
    echo "rout_dev_pct = $&dev"
    let rdcm = rdc / 1e6
    echo "rout_dc_mohm = $&rdcm"
  end
  alter $pad dc = 0.85
  alter $pad ac = 0
end
.endc
.end
