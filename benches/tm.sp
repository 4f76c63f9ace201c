ISEMO tm: test mode, pad readings against the internal probe
* Test mode (TM high, RST_N high). Side A is read with ITB = 0: PADN gives NMOS_A out1 (a sink),
* PADP gives the NMOS_A out2 -> PMOS_A chain (a source); both pads forced at 0.85 V.
* The internal probe is the read side's chain alone in the same deck (its own isemo_bias, an
* isemo_mirn whose OUT2 feeds an isemo_mirp), fed by an equal tester current, its outputs forced
* at the pad voltage through ammeters. terr_diff_pts = pad error minus probe error, in points of
* 100 (Iout - Iin)/Iin, at 2, 20 and 50 uA for both pads (6 values). drop_*_mv: each pad
* switch's drop. tm_rout: with ITA = ITB = 20 uA, rout_dev_pct = 100 (Rdc - Rac)/Rac for each
* pad in turn (the other held at 0.85 V), where Rdc comes from the DC pad currents at 0.80 and
* 0.90 V and Rac from .ac at 0.85 V, as benches/rout.sp takes it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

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
* tm_rout: both sides at 20 uA; PADP first (PADN held at 0.85 V), then PADN
alter iita dc = 20e-6
alter iitb dc = 20e-6
ac lin 1 10 10
let racp = 1 / abs(real(i(vpadp)))
set racp = $&racp
alter vpadp dc = 0.80
op
let ip1 = i(vpadp)
set ip1 = $&ip1
alter vpadp dc = 0.90
op
let rdcp = 0.1 / abs(i(vpadp) - $ip1)
let devp = 100 * (rdcp - $racp) / $racp
echo "rout_dev_pct = $&devp"
let rdcpm = rdcp / 1e6
echo "rout_dc_mohm = $&rdcpm"
alter vpadp dc = 0.85
alter vpadp ac = 0
alter vpadn ac = 1
ac lin 1 10 10
let racn = 1 / abs(real(i(vpadn)))
set racn = $&racn
alter vpadn dc = 0.80
op
let in1 = i(vpadn)
set in1 = $&in1
alter vpadn dc = 0.90
op
let rdcn = 0.1 / abs(i(vpadn) - $in1)
let devn = 100 * (rdcn - $racn) / $racn
echo "rout_dev_pct = $&devn"
let rdcnm = rdcn / 1e6
echo "rout_dc_mohm = $&rdcnm"
.endc
.end
