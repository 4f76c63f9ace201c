* isemo_vi: degenerated PMOS V-I converter of ISEMO.
* INP/INN at 0.85 V common mode -> nfet_01v8_lvt source followers (17.5 uA each, degenerated sinks)
* -> gates GP/GN at about 0.35 V -> pfet_01v8 pair in source-tied wells -> R_deg (res_high_po) in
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
* Supply: 40 uA tail + 2 x 17.5 uA followers + 5 uA sink reference = 80 uA.
.subckt isemo_vi VDD VSS INP INN VBP VBN DA DB
* VBN is no longer used inside (the sinks take their reference from a VBP unit); the port stays.

* Input followers. lvt for the lowest VGS: W/L = 96/0.5 at 17.5 uA (weak inversion) puts the gates
* at 0.32 V (ss_cold) to 0.40 V (ff_hot), 20 mV above a 48 um device, for the degenerated sinks'
* headroom. Their channel noise (i/gm_f) is the V-I's third term after R_deg and the pair;
* 17.5 uA instead of 15 uA lowers it by 8%. Input capacitance about 80 fF.
xmfp VDD INP GP VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmfn VDD INN GN VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58

* Follower sinks, degenerated: seven nfet_01v8 8/1 (2.5 uA each) per side over one res_high_po
* (l = 7.43 um, 0.13 V at tt). Their noise current is about 4kT/R_s: less than a third of the
* power of three plain 2/2 units (which sat near gm/Id 10 with no degeneration); the sink output
* resistance also rises, so the followers' gain is a little higher. Local reference: one VBP
* unit (5 uA) into two of the same devices over 26 um (2 x 2.5 uA, same drop): its noise is
* common to both sides and leaves the difference. Headroom: the sinks keep VDS >= 0.13 V at the
* -75 mV input peak at 1.71 V, ss_cold (gate 0.32 V, resistor 0.12 V).
xmbr1 BR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbd1 BR BR BRS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbd2 BR BR BRS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbd BRS VSS VSS sky130_fd_pr__res_high_po_0p35 l=26
xmsp1 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp2 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp3 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp4 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp5 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp6 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp7 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsp SSP VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.43
xmsn1 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn2 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn3 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn4 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn5 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn6 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn7 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsn SSN VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.43

* PMOS pair, each in its own source-tied well: no body effect, so Gm = 2A/(R_deg + 2/gm1) with no
* process-dependent gmb term, and VSG is about 0.1 V lower. W/L = 160/0.5 at 20 uA: gm/Id 17
* (near weak inversion; 320/0.5 gains only 1% of gm1 but its drain-well and gate-drain
* capacitances, which couple the moving source into the drain, cost 4 degrees more at 10 MHz).
* isemo_bias's gm-setting device is 40/0.5 at 5 uA (same density). 80 um2 each: sigma_VT 0.65 mV.
* M1 (gate from INP) drains into DB, M2 (gate from INN) into DA.
xm1 DB GP SP SP sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm2 DA GN SN SN sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* R_deg in two halves (SP-SC, SN-SC, 5.57 kOhm each at tt): res_high_po 0.69 um wide, the type
* and width of isemo_bias's Rb, so gm1*R_deg is fixed. l sets Gm = 100 uS at tt (10.77 um: 97.8 uS in the whole cell, as before).
xrdga SP SC VSS sky130_fd_pr__res_high_po_0p69 l=10.77
xrdgb SN SC VSS sky130_fd_pr__res_high_po_0p69 l=10.77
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

* C_lead across R_deg: its zero 1/(2 pi R_deg C_lead) gives lead at 10 MHz (the pole sits
* (1 + gm1*R_deg/2) times higher). 17 x 17 um (about 0.58 pF): zero near 25 MHz. It takes back
* about 10 degrees of the mirrors' lag at 10 MHz (whole cell, gm bench: 12 x 12 gave 14.4 deg at
* tt and 17.6 at ss_hot, 15 x 15 10.6 / 13.1, 17 x 17 7.8 / 10.0, 19 x 19 5.0 / 7.1), the plan's
* limit for C_lead. The price: |Gm| rises to 1.06x at 10 MHz and 1.5x at 30 MHz (tt), the
* output's step overshoot for a 5 ns input edge grows from ~24% to ~49% (stab bench, tt), and
* the input-referred noise falls (233 -> 213 uV at tt, noise bench) as Gm rises over the mirrors' noise.
xclead SP SN sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends isemo_vi
