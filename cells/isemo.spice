* ==================================================================================================
* isemo.spice: top level of ISEMO, the 100 uS transconductor of the gm-C anti-aliasing filter
* ==================================================================================================
* Included by the benches; its leaf cells are listed in signoff/isemo.toml.
*
* Signal path: INP/INN -> isemo_vi (followers, degenerated PMOS pair) -> DA, DB sourced into the
* NMOS mirror inputs (through SA, SB). NMOS_A: OUT1 -> ON, OUT2 -> PMOS_A input; NMOS_B: OUT1 -> OP,
* OUT2 -> PMOS_B input; PMOS_A out -> OP, PMOS_B out -> ON. OP -SOP-> OUTP, ON -SON-> OUTN.
* I(OUTP), out of the pin = I(DA) - I(DB) = Gm (VINP - VINN); I(OUTN) = -I(OUTP).
* Test mode (TM high and RST_N high): SA, SB, SOP, SON open; DA, DB dump to VSS; TA, TB bring the
* tester's ITA, ITB to the NMOS mirror inputs; PP, PN connect OP, ON to PADP, PADN.
*
* Wire loads are estimates for a compact floorplan of about 150 x 150 um (about 0.1 fF/um of
* metal 1-2 with its fringe): ideal capacitors, since no kit device models a wire.
.include isemo_bias.spice
.include isemo_vi.spice
.include isemo_mirn.spice
.include isemo_mirp.spice
.include isemo_tg.spice
.include isemo_tmctl.spice
* the kit's standard cells (test-mode control), for runs by hand; signoff supplies its own
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt isemo VDD VSS INP INN OUTP OUTN TM RST_N ITA ITB PADP PADN
xbias VDD VSS VBP VBN isemo_bias
xvi   VDD VSS INP INN VBP VBN DA DB isemo_vi
* NMOS mirrors: A takes DA (rises with INP), B takes DB
xmn_a VDD VSS VBP VBN NA_IN ON PA_IN isemo_mirn
xmn_b VDD VSS VBP VBN NB_IN OP PB_IN isemo_mirn
* PMOS mirrors: A sources the copy of DA into OP, B the copy of DB into ON
xmp_a VDD VSS VBP VBN PA_IN OP isemo_mirp
xmp_b VDD VSS VBP VBN PB_IN ON isemo_mirp
xctl  VDD VSS TM RST_N TEST TEST_B NORM NORM_B isemo_tmctl

* Series switches in the signal path, on in normal mode.
* SA, SB: small, so D1 keeps its 0.1-0.2 pF budget (DR-4). In series with the pair's drain current
* source, the drop only moves the pair's drain: 55 mV at rest, 83 mV at the 300 mVpp input's peak
* at tt, 95 and 150 mV on ss_hot (.dc of the input, whole cell in its load, schematic, by hand).
xsa DA NA_IN NORM NORM_B VDD VSS isemo_tg wn=1 nl=0.5 wp=1 pl=0.5
xsb DB NB_IN NORM NORM_B VDD VSS isemo_tg wn=1 nl=0.5 wp=1 pl=0.5
* SOP, SON: current-sized (DR-2): the lvt nfet's width sets the drop, 15.0-16.6 mV at 50 uA on
* ss_cold (tm bench, drop_pn_mv and drop_pp_mv of PN and PP, the same size at the same 0.85 V;
* switches on the schematic); its length the off leakage, below 0.01 nS at every corner (the
* switch alone, schematic, by hand).
xsop OP OUTP NORM NORM_B VDD VSS isemo_tg wn=30 nl=0.5 wp=4 pl=0.5
xson ON OUTN NORM NORM_B VDD VSS isemo_tg wn=30 nl=0.5 wp=4 pl=0.5

* Test-mode switches, on with TEST.
* DA, DB dumps: carry the pair's 20 uA to VSS in test mode; leakage-sized.
xda DA VSS TEST TEST_B VDD VSS isemo_tg wn=1 nl=0.5 wp=1 pl=0.5
xdb DB VSS TEST TEST_B VDD VSS isemo_tg wn=1 nl=0.5 wp=1 pl=0.5
* TA, TB: tester currents into the NMOS mirror inputs; off, they must not leak into D1.
xta ITA NA_IN TEST TEST_B VDD VSS isemo_tg wn=1 nl=0.5 wp=1 pl=0.5
xtb ITB NB_IN TEST TEST_B VDD VSS isemo_tg wn=1 nl=0.5 wp=1 pl=0.5
* PP, PN: the pad taps of OP, ON; current-sized as SOP, SON.
xpp OP PADP TEST TEST_B VDD VSS isemo_tg wn=30 nl=0.5 wp=4 pl=0.5
xpn ON PADN TEST TEST_B VDD VSS isemo_tg wn=30 nl=0.5 wp=4 pl=0.5

* Estimated wire loads (ideal C: wire estimates, not devices).
cw_da  DA    VSS 10f
cw_db  DB    VSS 10f
cw_na  NA_IN VSS 15f
cw_nb  NB_IN VSS 15f
cw_pa  PA_IN VSS 20f
cw_pb  PB_IN VSS 20f
cw_op  OP    VSS 25f
cw_on  ON    VSS 25f
cw_vbp VBP   VSS 60f
cw_vbn VBN   VSS 60f
cw_inp INP   VSS 10f
cw_inn INN   VSS 10f
.ends isemo
