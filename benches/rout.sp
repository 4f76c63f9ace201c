ISEMO rout: output resistance of each output, NMOS and PMOS mirrors in parallel, 20 uA
* ==================================================================================================
* rout.sp: output resistance of each output at 20 uA, test mode and normal mode
* ==================================================================================================
* Test mode (TM high, RST_N high): the tester forces ITA = ITB = 20 uA into the NMOS mirror
* inputs, so every mirror runs at 20 uA, and PADP/PADN reach the internal outputs OP/ON (where
* NMOS_B out1 and PMOS_A out, and NMOS_A out1 and PMOS_B out, sit in parallel). Each output's
* resistance is its own conductance's inverse, R = 1/Re(I/V) with I the current into the pad,
* read at 10 Hz (the real part, so the output capacitance does not count), in MOhm, signed: a
* negative conductance prints a negative resistance, which the row fails.
*  - single-ended (6 values): each pad in turn forced to 0.5, 0.85 and 1.2 V with 1 V ac while
*    the other stays at 0.85 V with no ac (1/y11);
*  - antiphase (10 values): both pads driven, PADP with ac 1 and PADN with ac 1 at 180 deg, as
*    the filter drives them, at (PADP, PADN) = (0.5, 1.2), (1.2, 0.5), (0.5, 0.5), (0.85, 0.85)
*    and (1.2, 1.2) V, both pads' readings (1/(y11 - y12) and 1/(y22 - y21)): OUT2's cascode,
*    sharing K with OUT1 of the other output, couples the two outputs.
* All 16 print as rout_mohm. rout_op_mohm: each output alone at OUTP/OUTN in normal mode at the
* cell's own bias, 0.85 V (a separate DUT instance in this deck).
* Each single-ended pad reading is also written to rout_padp_V.dat and rout_padn_V.dat
* (V = 0.5, 0.85, 1.2) for the datasheet's plot (isemo/plots.py).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1

vdd  vdd  0 {vdd}
* --- test-mode DUT
vsp sp 0 0.85
vsn sn 0 0.85
xsrc sp sn inp inn 0 isemo_src
vtmi tmi 0 0
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
iita 0 ita 20u
iitb 0 itb 20u
rita ita 0 100meg
ritb itb 0 100meg
* the filter side, disconnected in test mode, sits at 0.85 V through its 10 kOhm
rop outp vref 10k
ron outn vref 10k
vref vref 0 0.85
vpadp padp 0 dc 0.85 ac 1
vpadn padn 0 dc 0.85 ac 0

* --- normal-mode DUT at its own bias, outputs forced at 0.85 V
vtmi2 tmi2 0 {vdd}
xctl2 tmi2 rsti tm2 rst_n2 vdd 0 isemo_ctl
xsrc2 sp sn inp2 inn2 0 isemo_src
xdut2 vdd 0 inp2 inn2 outp2 outn2 tm2 rst_n2 ita2 itb2 padp2 padn2 isemo
rita2 ita2 0 100meg
ritb2 itb2 0 100meg
vpadp2 padp2 0 0.85
vpadn2 padn2 0 0.85
vo2p outp2 0 dc 0.85 ac 1
vo2n outn2 0 dc 0.85 ac 0

.control
set num_threads=1
save i(vpadp) i(vpadn) i(vo2p) i(vo2n)
* PADP driven, PADN held
foreach vpad 0.5 0.85 1.2
  alter vpadp dc = $vpad
  ac lin 1 10 10
  let rp = -1 / real(i(vpadp)) / 1e6
  echo "rout_mohm = $&rp"
  wrdata rout_padp_{$vpad}.dat rp
end
ac lin 1 10 10
let rop = -1 / real(i(vo2p)) / 1e6
echo "rout_op_mohm = $&rop"
* PADN driven, PADP held
alter vpadp dc = 0.85
alter vpadp ac = 0
alter vpadn ac = 1
alter vo2p ac = 0
alter vo2n ac = 1
foreach vpad 0.5 0.85 1.2
  alter vpadn dc = $vpad
  ac lin 1 10 10
  let rn = -1 / real(i(vpadn)) / 1e6
  echo "rout_mohm = $&rn"
  wrdata rout_padn_{$vpad}.dat rn
end
ac lin 1 10 10
let ron = -1 / real(i(vo2n)) / 1e6
echo "rout_op_mohm = $&ron"
* both pads in antiphase: PADP at +1 V ac, PADN at -1 V ac, so each pad's conductance is
* -Re(I(vpadp))/1 and -Re(I(vpadn))/(-1)
alter vpadp ac = 1
alter @vpadn[acphase] = 180
set vps = ( 0.5 1.2 0.5 0.85 1.2 )
set vns = ( 1.2 0.5 0.5 0.85 1.2 )
foreach k 1 2 3 4 5
  set vp = $vps[$k]
  set vn = $vns[$k]
  alter vpadp dc = $vp
  alter vpadn dc = $vn
  ac lin 1 10 10
  let rap = -1 / real(i(vpadp)) / 1e6
  let ran = 1 / real(i(vpadn)) / 1e6
  echo "antiphase (PADP, PADN) = ($vp, $vn) V: PADP, then PADN"
  echo "rout_mohm = $&rap"
  echo "rout_mohm = $&ran"
end
.endc
.end
