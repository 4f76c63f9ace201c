* ==================================================================================================
* isemo_vi.spice: degenerated PMOS V-I converter of ISEMO, with a cancelling copy of its pair
* ==================================================================================================
* INP/INN at 0.85 V common mode -> nfet_01v8_lvt source followers (22 uA each, degenerated sinks)
* -> gates GP/GN at about 0.35 V -> pfet_01v8 pair in source-tied wells -> R_deg (res_high_po) in
* two halves between the two sources, with the 40 uA tail (eight VBP units) at the centre tap SC,
* and C_lead (cap_mim_m3_1) across R_deg. The drains source the side currents I0 +- i (I0 = 20 uA)
* into the NMOS mirror inputs (about 0.3 V): DA is the drain of the device driven from INN, so DA
* rises with INP. An undegenerated copy of the pair (MA1, MA2, 0.38 uA a side) is cross-coupled
* into the drains: it cancels most of the pair's third-order term.
*   Gm = d(I(DA) - I(DB))/d(VINP - VINN) = 2 A/(R_deg + 2/gm1) - G_a = 100 uS at tt,
* with A = 0.86 the followers' gain (body effect, the lvt bulk is at VSS), gm1 = 0.33 mS (gm/Id 17,
* about the most pfet_01v8 gives) and G_a = 5.7 uS the copy's linear part: R_deg = 10.1 kOhm,
* loop gain T = gm1*R_deg/2 = 1.7.
* gm1 is set by isemo_bias, whose gm-setting pfet has the pair's L, current density and
* source-tied well: gm1*R_deg holds over corners and Gm follows 1/R_deg.
* Centre-tapped tail: the tail's noise (and mismatch) splits equally into both sides and leaves
* the output difference. Its cost is I0*R_deg/2 = 0.1 V of headroom, which the source-tied wells
* give back (VSG 0.1 V lower than with the bulk at VDD).
* Linearity: the pair's HD3 is its log law divided down by (1 + T); for a 300 mVpp input it goes
* as (A*Vin*gm/Id)^2, so it is worst at 0 C (gm/Id 18.5 against 17.2 at tt), where the pair
* alone gives -44.2 dBc at ss_cold and -43.7 at ss_cold_lp (thd bench, whole cell, schematic).
* The copy follows the same law with no degeneration: 0.38 uA a side carries the cubic of the
* pair's 20 uA. Its tail is a fixed fraction of the VBP unit, as the
* pair's is, and gm/Id and n*UT are common to both, so the cancellation holds over corners.
* Supply at tt: 40 uA tail + 2 x 22 uA followers + 5 uA sink reference + 0.77 uA copy tail = 90 uA
* (89.5 uA, benches/blk_isemo_vi.sp, schematic).
.subckt isemo_vi VDD VSS INP INN VBP VBN DA DB
* VBN is no longer used inside (the sinks take their reference from a VBP unit); the port stays.

* Input followers. lvt for the lowest VGS: W/L = 137/0.5 at 22 uA (weak inversion) puts the gates
* at 0.32 V (ss_cold) to 0.40 V (ff_hot), for the degenerated sinks' headroom. Their noise and
* their sinks' (i/gm_f) goes as 1/I: at 22 uA it is 6.4% of the cell's noise power at tt, the
* V-I's third term after R_deg and the pair (noise bench, schematic). Input capacitance 0.12 pF.
xmfp VDD INP GP VSS sky130_fd_pr__nfet_01v8_lvt w=137 l=0.5 ad=39.73 as=39.73 pd=274.58 ps=274.58
xmfn VDD INN GN VSS sky130_fd_pr__nfet_01v8_lvt w=137 l=0.5 ad=39.73 as=39.73 pd=274.58 ps=274.58

* Follower sinks, degenerated: ten nfet_01v8 8/1 (2.2 uA each at tt) per side over one res_high_po
* (l = 5.20 um, 0.13 V at tt). Their noise current is about 4kT/R_s: less than a third of the
* power of three plain 2/2 units (which sat near gm/Id 10 with no degeneration); the sink output
* resistance also rises, so the followers' gain is a little higher. Local reference: one VBP
* unit (5 uA) into two of the same devices over 26 um (same current a unit, same drop): its noise is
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
xmsp8 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp9 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsp10 GP BR SSP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsp SSP VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.20
xmsn1 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn2 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn3 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn4 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn5 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn6 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn7 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn8 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn9 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn10 GN BR SSN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsn SSN VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.20

* PMOS pair, each in its own source-tied well: no body effect, so Gm = 2A/(R_deg + 2/gm1) with no
* process-dependent gmb term, and VSG is about 0.1 V lower. W/L = 160/0.5 at 20 uA: gm/Id 17
* (near weak inversion; 320/0.5 gains only 1% of gm1 but its drain-well and gate-drain
* capacitances, which couple the moving source into the drain, cost 4 degrees more at 10 MHz).
* isemo_bias's gm-setting device is 40/0.5 at 5 uA (same density). 80 um2 each: sigma_VT 0.65 mV.
* M1 (gate from INP) drains into DB, M2 (gate from INN) into DA.
xm1 DB GP SP SP sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm2 DA GN SN SN sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* R_deg in two halves (SP-SC, SN-SC, 5.05 kOhm each at tt): res_high_po 0.69 um wide, the type
* and width of isemo_bias's Rb, so gm1*R_deg is fixed. l sets Gm = 100 uS at tt with the copy's
* G_a taken off (99.6 uS in the whole cell: gm bench, tt, schematic).
xrdga SP SC VSS sky130_fd_pr__res_high_po_0p69 l=9.61
xrdgb SN SC VSS sky130_fd_pr__res_high_po_0p69 l=9.61
* Tail at the centre tap: eight VBP units (8 x 5 uA), separate instances. VSD 0.41 V at tt,
* 0.29-0.30 V at 1.71 V, 0 C (Vdsat 0.15-0.17 V); the centre tap does not move with the
* differential signal, and its second-harmonic motion (a few mV) is common mode.
xmt1 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt6 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt7 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt8 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C_lead across R_deg: its zero 1/(2 pi R_deg C_lead) gives phase advance at 10 MHz (the pole sits
* (1 + gm1*R_deg/2) times higher). 25 x 25 um (about 1.25 pF): zero near 13 MHz with the 10.1 kOhm
* R_deg. It takes back the lag of the damped mirrors (their Zobels hold the D1-G1 loops near 60
* deg, at a crossover of 40-100 MHz): excess phase 6.4 deg at tt and 9.5 at ss_hot (gm bench,
* schematic, both mirrors reworked). The price is |Gm|'s rise over its 1 MHz value, 1.5-1.65x near
* 20-30 MHz: the open gm_flat row (docs/failures.md).
xclead SP SN sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* HD3 copy: MA1 (gate GP) drains into DA and MA2 (gate GN) into DB, the opposite sides to M1 and
* M2, so the copy subtracts 2 I_a tanh(v/2nUT) from the pair's output. With no degeneration its
* cubic per unit of current is about (1 + T)^4 = 50 times the pair's, so 0.38 uA a side (tt)
* cancels most of the pair's: THD -52.2 dBc at tt, -46.5 at worst (ss_cold_lp: ss, 1.71 V, 0 C,
* passives low; thd bench, schematic). Its linear part takes 5.7 uS of Gm back, and the V-I
* alone goes from -45.3 to -52.5 dBc at tt (benches/blk_isemo_vi.sp with and without the copy).
* The copy is left about 20% short of the pair's static cubic at tt, since at 1 MHz the pair's
* third harmonic has a part in quadrature (C_lead's phase advance at 3 MHz) that no static copy cancels;
* the in-phase rest keeps the model's quasi-static THD within 1 dB of the transistors'.
* W/L 8/0.5: half the pair's current density, deeper in weak inversion; its 4 um^2 mismatch
* only offsets the copy's 0.38 uA.
xma1 DA GP SQ SQ sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma2 DB GN SQ SQ sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Copy tail: six VBP units in series (one 8/12 device in effect), about 1/6 of a unit: 0.77 uA
* at tt, tracking the pair's tail.
* VSD 0.57 V at tt, 0.44 V at 1.71 V, 0 C: the copy has no R_deg drop.
xmq1 QT1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq2 QT2 VBP QT1 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq3 QT3 VBP QT2 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq4 QT4 VBP QT3 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq5 QT5 VBP QT4 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq6 SQ VBP QT5 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends isemo_vi
