* isemo_vi: degenerated PMOS V-I converter of ISEMO.
* INP/INN at 0.85 V common mode -> nfet_01v8_lvt source followers (15 uA each, three VBN units)
* -> gates GP/GN at about 0.33 V -> pfet_01v8 pair in source-tied wells -> R_deg (res_high_po) in
* two halves between the two sources, with the 40 uA tail (eight VBP units) at the centre tap SC,
* and C_lead (cap_mim_m3_1) across R_deg. The drains source the side currents I0 +- i (I0 = 20 uA)
* into the NMOS mirror inputs (about 0.3 V): DA is the drain of the device driven from INN, so DA
* rises with INP.
*   Gm = d(I(DA) - I(DB))/d(VINP - VINN) = 2 A/(R_deg + 2/gm1) = 100 uS at tt,
* with A = 0.86 the followers' gain (body effect, the lvt bulk is at VSS) and gm1 = 0.34 mS
* (gm/Id 17, about the most pfet_01v8 gives): R_deg = 11.1 kOhm, loop gain gm1*R_deg/2 = 1.9.
* gm1 is set by isemo_bias, whose gm-setting pfet has the pair's L, current density and
* source-tied well: gm1*R_deg holds over corners and Gm follows 1/R_deg.
* Centre-tapped tail: the tail's noise (and mismatch) splits equally into both sides and leaves
* the output difference; with two separate 20 uA tails it was 16 nV/rtHz of the 29 nV/rtHz white
* input noise. Its cost is I0*R_deg/2 = 0.11 V of headroom, which the source-tied wells give back
* (VSG 0.1 V lower than with the bulk at VDD).
* Supply: 40 uA tail + 2 x 15 uA followers = 70 uA (68.4 uA at tt).
.subckt isemo_vi VDD VSS INP INN VBP VBN DA DB

* Input followers. lvt for the lowest VGS: W/L = 48/0.5 at 15 uA (weak inversion, gm 0.33 mS)
* gives VGS 0.52 V (tt) to 0.56 V (ss_cold) with its body effect, so the gates sit at 0.29-0.39 V:
* the follower sinks keep VDS >= 0.23 V at the -75 mV peak (ss_cold) and the tail VSD >= 0.29 V.
* Wider would lift the gates a little more at the cost of input capacitance (41 fF now).
xmfp VDD INP GP VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmfn VDD INN GN VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Follower sinks: three VBN units each (3 x 5 uA), separate instances.
xmsp1 GP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp2 GP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp3 GP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn1 GN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn2 GN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn3 GN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS pair, each in its own source-tied well: no body effect, so Gm = 2A/(R_deg + 2/gm1) with no
* process-dependent gmb term, and VSG is about 0.1 V lower. W/L = 160/0.5 at 20 uA: gm/Id 17
* (near weak inversion; 320/0.5 gains only 1% of gm1 but its drain-well and gate-drain
* capacitances, which couple the moving source into the drain, cost 4 degrees more at 10 MHz).
* isemo_bias's gm-setting device is 40/0.5 at 5 uA (same density). 80 um2 each: sigma_VT 0.65 mV.
* M1 (gate from INP) drains into DB, M2 (gate from INN) into DA.
xm1 DB GP SP SP sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm2 DA GN SN SN sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* R_deg in two halves (SP-SC, SN-SC, 5.57 kOhm each at tt): res_high_po 0.69 um wide, the type
* and width of isemo_bias's Rb, so gm1*R_deg is fixed. l sets Gm = 100 uS at tt.
xrdga SP SC VSS sky130_fd_pr__res_high_po_0p69 l=10.7
xrdgb SN SC VSS sky130_fd_pr__res_high_po_0p69 l=10.7
* Tail at the centre tap: eight VBP units (8 x 5 uA), separate instances. VSD 0.42 V at tt,
* 0.29-0.31 V at 1.71 V, ss_cold (Vdsat 0.15-0.17 V); the centre tap does not move with the
* differential signal.
xmt1 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt6 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt7 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt8 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C_lead across R_deg: its zero 1/(2 pi R_deg C_lead) takes back excess phase at 10 MHz (the
* pole sits (1 + gm1*R_deg/2) times higher). 9 x 9 um = 0.167 pF at tt: zero at 85 MHz, takes
* back 4.3 degrees (V-I alone 4.75 degrees lag without it, 0.45 with it). 11 x 11 um puts the
* zero near 57 MHz. the one size to change once the mirrors' phase is measured.
xclead SP SN sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends isemo_vi
