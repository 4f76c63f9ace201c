* isemo_bias: constant-gm beta multiplier of ISEMO, with a start-up that switches itself off.
* Outputs are gate voltages (the project's bias interface): an nfet_01v8 W=2 L=2 at VSS with its
* gate at VBN sinks 5 uA, a pfet_01v8 W=8 L=2 at VDD with its gate at VBP sources 5 uA (tt, 27 C,
* 1.8 V). The current is constant-gm: gm(MPA) = ln(4)/Rb near weak inversion. MPA has the
* isemo_vi pair's L (0.5 um) and current density (5 uA in 40 um against 20 uA in 160 um), and
* like the pair it sits in a source-tied well, so the pair's gm1 = 4 gm(MPA) = 4 ln(4)/Rb and
* gm1*R_deg is a ratio of two res_high_po of the same width: it holds over process and
* temperature, and Gm follows 1/R_deg only. Supply: three 5 uA legs, 15 uA, plus the start-up
* sense inverter (< 0.2 uA).
.subckt isemo_bias VDD VSS VBP VBN

* Core. MPA diode, MPB = 4 x MPA (four separate instances, one mismatch draw each) with Rb in
* its source and its well tied to its source (no body effect, so I*Rb = n*UT*ln(4) exactly as in
* the pair's devices). MNA/MNB: VBN units; MNB is the VBN diode itself.
xmpa PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb1 VBN PG NR NR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb2 VBN PG NR NR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb3 VBN PG NR NR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpb4 VBN PG NR NR sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Rb: res_high_po 0.69 um wide as R_deg; l sets 5 uA at tt (16.1 kOhm, I*Rb = 81 mV).
xrb VDD NR VSS sky130_fd_pr__res_high_po_0p69 l=33.1
xmnb VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna PG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP leg: a VBN unit pulls 5 uA through the VBP diode (a pfet unit).
xmnc VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Start-up. With the core dead (VBN = 0) the sense inverter MS3/MS2 holds ST at VDD and MS1
* pulls PG down into VBN, which turns MPA on and lifts VBN. Once VBN passes the inverter's
* threshold (about 0.3 V, below VBN's lowest running value of about 0.6 V at ff_hot) ST falls
* to VSS and MS1 sits at VGS = -VBN: fully off. MS3 is long and thin, so the inverter draws
* < 0.2 uA once running; MS2 is lvt and wide so that the threshold stays low.
xms3 ST VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xms2 ST VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 PG ST VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends isemo_bias
