* ==================================================================================================
* isemo_bias.spice: constant-gm beta multiplier of ISEMO, with a start-up that switches itself off
* ==================================================================================================
* Outputs are gate voltages (the project's bias interface): an nfet_01v8 W=2 L=2 at VSS with its
* gate at VBN sinks 5.02 uA, a pfet_01v8 W=8 L=2 at VDD with its gate at VBP sources 4.93 uA (tt;
* 4.0-6.4 uA over the four corners). The current is constant-gm: gm(MPA) = ln(4)/Rb near weak
* inversion (gm*Rb 1.35-1.40 over the corners). MPA has the isemo_vi pair's L (0.5 um) and current
* density (5 uA in 40 um against 20 uA in 160 um), and like the pair it sits in a source-tied well,
* so the pair's gm1 = 4 gm(MPA) = 4 ln(4)/Rb and gm1*R_deg is a ratio of two res_high_po of the
* same width: it holds over process and temperature, and Gm follows 1/R_deg only. Supply: three
* 5 uA legs plus the start-up comparator's pull-up, 15.6 uA at tt (12.7-20.1 uA over the corners).
* Figures: benches/blk_isemo_bias.sp, schematic, at tt and on copies at ss_cold, ss_hot, ff_hot.
.subckt isemo_bias VDD VSS VBP VBN

* Core. MPA diode, MPB = 4 x MPA (four separate instances, one mismatch draw each) with Rb in
* its source and its well tied to its source (no body effect, so I*Rb = n*UT*ln(4) exactly as in
* the pair's devices). MNA/MNB: VBN units; MNB is the VBN diode itself.
xmpa PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb1 VBN PG NR NR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb2 VBN PG NR NR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb3 VBN PG NR NR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb4 VBN PG NR NR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Rb: res_high_po 0.69 um wide as R_deg; l sets 5 uA at tt (16.1 kOhm, I*Rb = 80 mV).
xrb VDD NR VSS sky130_fd_pr__res_high_po_0p69 l=33.1
xmnb VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna PG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP leg: a VBN unit pulls 5 uA through the VBP diode (a pfet unit).
xmnc VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Start-up: a current comparator. MS2 is a VBN unit (the core's own device), so it sinks a copy of
* the core current; MS3, a long pfet with its gate at VSS, pulls ST up with a fixed I_pu (0.50 uA
* ss_cold, 0.69 uA tt, 0.91 uA ff_hot). While the core carries less than I_pu (dead, or any
* low-current state) ST is high and MS1 pulls PG down into VBN, which feeds MPA's current into
* VBN. Only once the core current passes I_pu (11-14% of the running current) does ST fall, where
* the core's own loop gain already returns current into VBN: from VBN = 0 to 30 mV below the
* running point the net current into VBN stays above 0.63 uA (0.74 uA at tt; bias_dc_min_return_na,
* loop broken at VBN). Running, MS2 holds ST at 11-20 mV against I_pu and MS1 sits at VGS = -VBN:
* off.
* MS3 0.55/20: long for a small I_pu; shorter or narrower bins fail the pfet model's Pclm check at
* ss or ff.
* MS1 0.42/10: long, so the start-up stays soft: the cell returns 7.6-12.2 uA into VBN at VBN = 0,
* and the core current is within 2% of its final value by the end of a 10 us supply ramp at each
* of the four corners.
xms3 ST VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xms2 ST VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 PG ST VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends isemo_bias
