* isemo_mirp: PMOS level-shifted improved active-feedback cascode current mirror (LS-IAFCM)
* Complement of isemo_mirn. After the IAFCM of "Accurate and high output impedance current
* mirror suitable for CMOS current output stages" (Electronics Letters, 1997), Fig. 1f, with the
* input's gate level-shifted so that D1 sits ~0.3 V below VDD (architecture.md, "Headroom").
*
* Ports: VDD VSS VBP VBN IN OUT
*   IN  : mirror input; its net is D1 (drain of M1). The NMOS mirror's OUT2 sinks I0 +- i from it.
*   OUT : regulated cascode output, sources a 1:1 copy of I(IN).
* Internal nets for probing: g1 (gate of M1, M2, M5A), n1 (follower output of the D1 shifter),
*   x (drain of M2), nx1 .. nx7, gk (X shifter, gk = gate of M5K), k (loop output, gate of M3),
*   a (drain of M5A), e (drain of M5K), b (gate of M5B, M5C), su (start-up detector).
*   D1 is the IN net itself.
* Bias from VDD at 20 uA in (tt): replica 5 + loop 5 + follower A 39.4 + A' 5.6 + start-up
*   pull-up 0.05 = 55 uA aux (measured 55.3),
*   plus the 20 uA that M1 passes to IN and the 20 uA that M2 passes to OUT.
.subckt isemo_mirp VDD VSS VBP VBN IN OUT

* --- matched mirror quad: equal L, M5A and M5K at 1/4 width (equal current density) ---------
* M1, M2: 71.4 um2 each (DR-8: 5.86 mV um/sqrt(71.4) = 0.69 mV sigma_VT); L = 3.4 puts VSG near
* 1.34 V at 20 uA (Vov ~0.3 V, gm/Id ~7); VSG - Vsh (0.93 V) leaves VSD1 = 0.42 V (Vdsat 0.27),
* and 1.56 V at 50 uA on ss_cold still leaves G1 at 0.15 V for the shifter sinks.
xm1 in g1 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=3.4 ad=6.09 as=6.09 pd=42.58 ps=42.58
xm2 x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=3.4 ad=6.09 as=6.09 pd=42.58 ps=42.58
* M5A: dependent source, a 1/4 copy of I(IN), same VSG; its drain held at V(X) by M5D
xm5a a g1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=3.4 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* M5K: loop amplifier; gate at X - Vsh, so its VSG equals VSG1 exactly when V(X) = V(D1)
xm5k e gk vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=3.4 ad=1.5225 as=1.5225 pd=11.08 ps=11.08

* --- cascode and replica followers: short L in source-tied wells (DR-5) ----------------------
* M3: Vov ~0.1 V at 50 uA, VSG ~0.85 V at ss_cold; bulk = source (no body effect)
xm3 out k x x sky130_fd_pr__pfet_01v8 w=96 l=0.18 ad=27.84 as=27.84 pd=192.58 ps=192.58
* M5D: replica follower, holds drain of M5A at K + VSG3 = V(X) (1/4 of M3, 1/4 current)
xm5d b k a a sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
* M5E: diode, holds drain of M5K at K + VSG3 = V(X)
xm5e k k e e sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58

* --- dependent-source mirror M5B -> M5C: Vdsat ~0.07 V at 12.5 uA so K may go low (DR-5) ---
* Every nfet sink in the cell is a unit U = W 2.5 L 1 (separate instances, equal narrow-width
* effect), so the copies of I(IN) in the shifters keep exact ratios. M5B, M5C: 16 U each
* (Iin/64 per U). M5B/M5C see different VDS (b vs K); their CLM error only moves X via rds2.
xm5b01 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b02 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b03 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b04 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b05 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b06 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b07 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b08 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b09 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b10 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b11 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b12 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b13 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b14 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b15 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5b16 b b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c01 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c02 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c03 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c04 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c05 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c06 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c07 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c08 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c09 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c10 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c11 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c12 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c13 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c14 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c15 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5c16 k b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- D1 level shifter: G1 = D1 - VGS(A) - I(A)*R1 = D1 - 0.61 - 0.32 V at 20 uA (tt) ----------
* A: wide lvt follower near weak inversion (39 uA at 20 uA in, gm ~0.95 mS), drives C_G1
* (~0.9 pF) through C1 (DR-4). A second lvt follower (the first cut) put the shift at
* 1.03-1.10 V by body effect (sources 0.45-1.2 V above VSS), 0.1 V too much at 2 uA (DR-6);
* the drop across R1 has no body effect and sets the level.
* R1 carries I0 = 35 uA (7 VBN units) + 0.219*I(IN) (14 U at b): the tracking part
* (+0.09 V from 2 to 50 uA) offsets A's body effect so VSD1 follows Vdsat1 (DR-6); its
* positive-feedback gain R1*0.219*gm1 is 0.31 at 50 uA (<= 0.5).
xsha vdd in n1 vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58
xr1 n1 g1 vss sky130_fd_pr__res_high_po_0p35 l=7.2
* C1 bypasses R1 above ~3 MHz; 5 pF keeps the divider C1/(C1 + C_G1) at ~0.85 in the D1 loop
xc1 n1 g1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xsi1 g1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2 g1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3 g1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4 g1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi5 g1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi6 g1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi7 g1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsit01 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit02 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit03 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit04 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit05 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit06 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit07 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit08 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit09 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit10 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit11 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit12 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit13 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit14 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- X level shifter: the same shifter at 1/7 current and width, so V(X) = V(D1) --------------
* R1x = 7 x R1 as seven units of R1 in series (matching); C1x = C1/7; gk drives only M5K.
* Sinks: 1 VBN unit (I0/7) + 2 U at b (0.219*I(IN)/7).
xsxa vdd x nx1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr1x1 nx1 nx2 vss sky130_fd_pr__res_high_po_0p35 l=7.2
xr1x2 nx2 nx3 vss sky130_fd_pr__res_high_po_0p35 l=7.2
xr1x3 nx3 nx4 vss sky130_fd_pr__res_high_po_0p35 l=7.2
xr1x4 nx4 nx5 vss sky130_fd_pr__res_high_po_0p35 l=7.2
xr1x5 nx5 nx6 vss sky130_fd_pr__res_high_po_0p35 l=7.2
xr1x6 nx6 nx7 vss sky130_fd_pr__res_high_po_0p35 l=7.2
xr1x7 nx7 gk vss sky130_fd_pr__res_high_po_0p35 l=7.2
xc1x nx1 gk sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xsxi1 gk vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsxit1 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsxit2 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- start-up (DR-3) ---------------------------------------------------------------------
* Dead state: K near VDD, M3/M5D/M5E off, M5B/M5C unfed (the loop has a neutral equilibrium
* there and leaves it only through M5C's channel-length modulation: ~10 us at tt).
* Detector: 4 U at b (Iin/16 when running, >= 125 nA at 2 uA) against a ~50 nA pull-up from a
* long VBP pfet. While M5D feeds less than ~0.2 uA into M5B, su is high and xsu pulls K down;
* once the replica branch carries current, su falls to ~0 V and xsu is off with VGS = 0
* (pA at ff_hot). A first cut with an nfet diode from K to gk (off once K < X - 0.35 V) left
* K in the neutral band X-0.35 .. X-0.75 V and took 7-9 us at tt (leak estimated ~1 nA at
* ff_hot at L = 4, sitting only 0.15 V below VT there).
xsdet1 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet2 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet3 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet4 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xspu su vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu k su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- loop compensation -------------------------------------------------------------------
* C_K slows the regulation loop (X-node resonance ~100 MHz with the loop's inductive input):
* the output current follows M2 through M3 at any speed, so only Rout above ~1 MHz pays.
xck k vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends isemo_mirp
