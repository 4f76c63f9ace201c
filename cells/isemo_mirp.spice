* ==================================================================================================
* isemo_mirp: PMOS level-shifted improved active-feedback cascode current mirror (LS-IAFCM)
* One input, one regulated 1:1 output: the PMOS half of one side of ISEMO's output stage.
* ==================================================================================================
* Complement of isemo_mirn. After the IAFCM of "Accurate and high output impedance current
* mirror suitable for CMOS current output stages" (Electronics Letters, 1997), Fig. 1f, with the
* input's gate level-shifted so that D1 sits ~0.2-0.6 V below VDD (architecture.md, "Headroom").
*
* Ports: VDD VSS VBP VBN IN OUT
*   IN  : mirror input; its net is D1 (drain of M1). The NMOS mirror's OUT2 sinks I0 +- i from it.
*   OUT : regulated cascode output, sources a 1:1 copy of I(IN).
* Internal nets for probing: g1 (gate of M1, M2, M5A), n1 (follower output of the D1 shifter),
*   x (drain of M2), nx1 .. nx7, gk (X shifter, gk = gate of M5K), k (loop output, gate of M3),
*   a (drain of M5A), e (drain of M5K), b (gate of M5B, M5C), su (start-up detector),
*   run (idle gate), sws swx (sources of the gated fixed sinks), fl1 fl2 (floor stacks),
*   q r p nd (reference of the fixed sinks).
.subckt isemo_mirp VDD VSS VBP VBN IN OUT

* --- matched mirror quad, pfet_01v8 W 4.1 L 2.7 units, common centroid -------------------------
* M1, M2: four units each (W 16.4 L 2.7, 44.3 um2), M5A and M5K one unit each (1/4 width, equal
* current density). The area is the least that keeps the 3 % mirror mismatch row met (terr_mc_p);
* a smaller C_G1 damps the D1-G1 loop better (DR-4). W/L 6.1 keeps VSG low enough that G1 stays
* above ~0.15 V at 50 uA on ss_cold.
xm1a in g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm1b in g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm1c in g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm1d in g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm2a x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm2b x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm2c x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm2d x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm5a a g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78
xm5k e gk vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=2.7 ad=1.189 as=1.189 pd=8.78 ps=8.78

* --- cascode and replica followers: short L in source-tied wells (DR-5) ----------------------
* M3: Vov ~0.1 V at 50 uA; bulk = source (no body effect). M5D: replica follower, holds the
* drain of M5A at K + VSG3 = V(X); M5E: diode, holds M5K's drain at V(X) (both 1/4 of M3, at
* 1/4 of its current).
xm3 out k x x sky130_fd_pr__pfet_01v8 w=96 l=0.18 ad=27.84 as=27.84 pd=192.58 ps=192.58
xm5d b k a a sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5e k k e e sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58

* --- dependent-source mirror M5B -> M5C and every nfet copy of I(IN): unit U = W 2.5 L 2 -------
* Separate instances of one unit (equal narrow-width effect), so the copies keep exact ratios:
* M5B, M5C 16 U each (Iin/64 a unit), 21 tracking sinks at g1, 3 at gk, 8 in the start-up
* detector. L 2: M5C's drain sits at K (up to ~1.3 V) against M5B's diode (~0.4 V); in weak
* inversion (2 uA) the longer unit holds their ratio, and with it X = D1 where M1 has least
* margin, and its area cuts the mirror's mismatch (terr_mc_p 1.99 % tt, 2.13 % ss_cold, terr
* bench, schematic). Vdsat ~0.1 V so that K may go low (DR-5).
xm5b01 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b02 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b03 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b04 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b05 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b06 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b07 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b08 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b09 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b10 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b11 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b12 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b13 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b14 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b15 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b16 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c01 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c02 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c03 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c04 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c05 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c06 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c07 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c08 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c09 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c10 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c11 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c12 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c13 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c14 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c15 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c16 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- D1 level shifter: G1 = D1 - VGS(A) - I(R1)*R1 ---------------------------------------------
* A: wide lvt follower near weak inversion (~60 uA, gm ~1 mS) drives C_G1 through C1 (DR-4).
* R1 (res_high_po_0p35 l 8.5) carries I0 (7 sinks on nd from the reference below, switched off
* at idle) plus 0.328*I(IN) (21 U at b). A also carries the ~17 uA of the damping sinks at n1,
* which do not pass R1. The tracking part lowers the shift at low current and raises it with
* I(IN), so M1 keeps its margin at 2 uA while X stays low enough at 20 uA for OUT at 1.2 V and
* 1.71 V. Its positive-feedback gain R1*0.328*gm1 at 50 uA is 0.56 on tt and 0.62 on ss_cold
* (op, schematic, by hand), above the plan's 0.5. C1 bypasses R1 at high frequency, and its size
* sets the D1-G1 loop's phase margin, less for a larger C1: 25x25 gives 35.5 deg at tt and 34.2
* deg on ss_cold (stab bench, stab_loops, schematic).
xsha vdd in n1 vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.6 ps=140.6
xr1 n1 g1 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xc1 n1 g1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xsi1 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi5 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi6 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi7 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsit00 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit01 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit02 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit03 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit04 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit05 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit06 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit07 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit08 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit09 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit10 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit11 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit12 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit13 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit14 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit15 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit16 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit17 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit18 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit19 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit20 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- X level shifter: the same shifter at 1/7 current and width, so V(X) = V(D1) --------------
* R1x = 7 x R1 as seven units of R1 in series (matching); C1x = C1/7; gk drives only M5K.
* Sinks: 1 unit on nd (I0/7, switched by xswx) + 3 U at b (0.328*I(IN)/7), and 1 damping
* sink (W 1.25) at nx1 (1/7 of the 7 at n1).
xsxa vdd x nx1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr1x1 nx1 nx2 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr1x2 nx2 nx3 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr1x3 nx3 nx4 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr1x4 nx4 nx5 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr1x5 nx5 nx6 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr1x6 nx6 nx7 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr1x7 nx7 gk vss sky130_fd_pr__res_high_po_0p35 l=8.5
xc1x nx1 gk sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45
xsxi1 gk nd swx vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsxit0 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsxit1 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsxit2 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- reference of the shift's fixed part: I0 = 14 (VSG(xrps) - VGS(xrf)) / R2 -------------------
* VSD1 = VSG1 - VGS(A) - R1*I0 - tracking, with R1*I0 = (14 R1/R2)(VSG(xrps) - VGS(xrf)): the fixed
* part of the shift holds a pfet VSG and an lvt VGS of its own, so it follows M1's threshold (p)
* and A's (n) in part (14 R1/R2 = 0.56) where the two move apart (sf, fs), and is free of the
* resistor corner (R2: 25 units of R1's kind, l 8.5). xrps, a pfet with its gate on VSS, holds q at its VSG; its pull-up xrpu
* (W 1 L 2 on VBP, ~0.6 uA) keeps it in weak inversion, so that VSD1 rises with temperature as
* M1's Vdsat does. The lvt follower xrf sets r = q - VGS(xrf) across R2; its current, from the
* pfet diode xrpd, is copied by xrpc into the nfet diode xrnd (W 1 L 2, half a sink unit: each
* W 2 L 2 sink carries ~2x). xrpd and xrpc at L 2, so that the copy does not grow with VDD.
* No zero-current state: xrps holds q one VSG above VSS whenever VBP pulls. X then sits 0.40 to
* 0.42 V below VDD at 20 uA on tt, ss_cold, ss_hot and ff_hot, 0.36 to 0.46 V at the crossings
* (mirror alone, OUT at 0.85 V, schematic, by hand). Current from VDD: the pull-up and twice
* the R2 current, a few uA.
xrpu q vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrps vss vss q q sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrf p q r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2_0 r r2_1 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_3 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_4 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_5 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_6 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_7 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_8 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_9 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_10 r2_10 r2_11 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_11 r2_11 r2_12 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_12 r2_12 r2_13 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_13 r2_13 r2_14 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_14 r2_14 r2_15 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_15 r2_15 r2_16 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_16 r2_16 r2_17 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_17 r2_17 r2_18 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_18 r2_18 r2_19 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_19 r2_19 r2_20 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_20 r2_20 r2_21 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_21 r2_21 r2_22 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_22 r2_22 r2_23 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_23 r2_23 r2_24 vss sky130_fd_pr__res_high_po_0p35 l=8.5
xr2_24 r2_24 vss vss sky130_fd_pr__res_high_po_0p35 l=8.5
xrpd p p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpc0 nd p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- damping current of the followers ---------------------------------------------------------
* The D1-G1 loop's damping goes as sqrt(gm(A) / gm1) at a given C on D1 and C_G1: 4 sinks of
* W 1.25 L 2 on nd (~2.5 uA each, ~10 uA) load A at n1, below R1 (no change of the R1 drop),
* and one of W 0.71 on nx1 for A' (1/7 of the four, same density). With the Zobel on IN, more
* sinks buy < 1 deg of margin. The current is fixed, not a copy of I(IN): a tracking one lags
* the input step at b and moves VGS(A) against it.
xsan0 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan1 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan2 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan3 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsanx0 nx1 nd swx vss sky130_fd_pr__nfet_01v8 w=0.71 l=2 ad=0.2059 as=0.2059 pd=2 ps=2

* --- start-up (DR-3) ---------------------------------------------------------------------
* Detector: 8 U at b (Iin/8 when running, 250 nA at 2 uA) against a ~50 nA pull-up from a
* long VBP pfet. While the replica branch feeds less than ~0.4 uA into M5B (dead loop, or no
* input current), su is high and xsu pulls K down; once it carries current, su falls to ~0 V and
* xsu is off with VGS = 0 (pA).
xspu su vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu k su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdet0 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet1 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet2 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet3 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet4 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet5 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet6 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet7 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- idle gate: the shift collapses when I(IN) = 0 --------------------------------------------
* With IN = 0 the start-up sees no current and pulls K down; M3 then pulls X to OUT, and M2 would
* conduct at VSG = Vsh(0) with the fixed sinks on. su therefore also switches them off: run =
* NOT su (weak VBP pull-up, nfet pull-down) drives the source switches xsws (W 20, under the 7
* fixed and the 7 damping sinks, ~7 mV at 45 uA) and xswx (W 2.86, 1/7 of it, same drop under
* its two); the sinks' gates stay on nd, with no RC on a bias line. A and A' then carry only the
* floors (two W 0.42 L 15 in series on VBN, ~10-30 nA), Vsh(0) falls to ~0.4 V and M2 leaks pA.
* The switch depends on I(M5A) = I(IN)/4, not on the shift, so it adds no regeneration to the
* D1 loop; between ~0.3 and ~1.5 uA in, the mirror runs with the small shift (M1 deeper in
* saturation, D1 lower), which the 2-50 uA range never uses.
xrun run vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunn run su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsws sws run vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswx swx run vss vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.5 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
* IN-G1 dead state (DR-3): G1 at VDD, M1 off, while the NMOS mirror pulls IN down; A is off, su
* has switched the fixed sinks off, and only the ~20 nA floor would bring G1 (~2 pF) down: ~20 us.
* xpcl pulls G1 down whenever IN falls a |VTp| below it. Running, G1 sits Vsh below IN: off, fA.
xpcl vss in g1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfl1a g1 vbn fl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfl1b fl1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfl2a gk vbn fl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfl2b fl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- loop compensation -------------------------------------------------------------------
* C_K slows the regulation loop (X-node resonance ~100 MHz with the loop's inductive input):
* the output current follows M2 through M3 at any speed, so only Rout above ~1 MHz pays.
* 19.5 x 19.5 um: K-loop phase margin 83.9 deg at tt, 84.6 deg on ss_cold (stab bench,
* stab_loops, schematic).
xck k vdd sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5

* --- D1-G1 loop: Zobel on IN -------------------------------------------------------------------
* IN is a high-impedance node (the NMOS mirror's M3' drains and M1's), so the loop crosses over at
* gm1/C_IN, near the follower's pole at G1: 21-38 deg at 2-50 uA (mirror chain alone, tt,
* schematic). Cdp (7 x 7 um, ~0.1 pF) with Rzp (l 12, ~12 kOhm) in series, to VDD, sets a
* floor on C_IN and damps it: 64-73 deg on tt, ss_hot, ss_cold and ff_hot, 2-50 uA.
xcdp in zp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrzp zp vdd vss sky130_fd_pr__res_high_po_0p35 l=12

* --- VBN line load ---------------------------------------------------------------------------
* 0.25 pF MIM from VBN to VSS: the load of the VBN line that the bias start-up is timed with
* (without it the bias stays in its start-up stall 10-20 us longer after a 10 us ramp).
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends isemo_mirp
