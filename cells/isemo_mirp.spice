* isemo_mirp: PMOS level-shifted improved active-feedback cascode current mirror (LS-IAFCM)
* Complement of isemo_mirn. After the IAFCM of "Accurate and high output impedance current
* mirror suitable for CMOS current output stages" (Electronics Letters, 1997), Fig. 1f, with the
* input's gate level-shifted so that D1 sits ~0.25-0.5 V below VDD (architecture.md, "Headroom").
*
* Ports: VDD VSS VBP VBN IN OUT
*   IN  : mirror input; its net is D1 (drain of M1). The NMOS mirror's OUT2 sinks I0 +- i from it.
*   OUT : regulated cascode output, sources a 1:1 copy of I(IN).
* Internal nets for probing: g1 (gate of M1, M2, M5A), n1 (follower output of the D1 shifter),
*   x (drain of M2), nx1 .. nx7, gk (X shifter, gk = gate of M5K), k (loop output, gate of M3),
*   a (drain of M5A), e (drain of M5K), b (gate of M5B, M5C), su (start-up detector),
*   run (idle gate), sws swx (sources of the gated fixed sinks), fl1 fl2 (floor stacks),
*   q r p nd (VGS/R reference of the fixed sinks).
* Bias from VDD at 20 uA in (tt): replica 5 + loop 5 + follower A ~50 + A' ~7 + VGS/R
*   reference ~5 + pull-ups 0.1 = 76 uA aux (measured 75.8), plus the 20 uA that M1 passes to
*   IN and M2 to OUT.
.subckt isemo_mirp VDD VSS VBP VBN IN OUT

* --- matched mirror quad: equal L, M5A and M5K at 1/4 width (equal current density) ---------
* M1, M2: W 16.4 L 2.7 (44.3 um2, W/L 6.1 as in the first cut, so VSG and gm/Id ~6.3 at 20 uA
* are unchanged and G1 keeps ~0.15 V at 50 uA on ss_cold). The smaller area (first cut 71.4,
* round 2 55.5 um2) cuts C_G1, which with gm(A) sets the D1-G1 loop's damping (DR-4): whole-cell
* test-mode step 28% (55.5) -> 14% (44.3, with the extra follower current below); 40 um2 gave
* 2 points less but its mismatch would pass the 2.5% aim. Mismatch: the 50-sample 3 sigma at
* 20 uA was 1.96% at 71.4 um2, 2.17% at 55.5 and 3.0-3.3% at 36 um2 (too small).
* Noise: M1 and M2 of both PMOS mirrors give ~9% of the whole cell's output noise power at
* 10 MHz (first cut, tt); a higher Vov does not fit the 50 uA ss_cold headroom (VSG 1.69 V
* at gm/Id 5), so W/L is kept.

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
* M3: Vov ~0.1 V at 50 uA, VSG ~0.85 V at ss_cold; bulk = source (no body effect)
* M5D: replica follower, holds drain of M5A at K + VSG3 = V(X); M5E: diode, holds M5K's drain
* at V(X) (both 1/4 of M3, 1/4 current)
xm3 out k x x sky130_fd_pr__pfet_01v8 w=96 l=0.18 ad=27.84 as=27.84 pd=192.58 ps=192.58
xm5d b k a a sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5e k k e e sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58

* --- dependent-source mirror M5B -> M5C: Vdsat ~0.07 V at 12.5 uA so K may go low (DR-5) ---
* Every nfet copy of I(IN) in the cell is a unit U = W 2.5 L 1 (separate instances, equal
* narrow-width effect), so the copies keep exact ratios. M5B, M5C: 16 U each (Iin/64 per U).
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

* --- D1 level shifter: G1 = D1 - VGS(A) - I(A)*R1 = D1 - 0.6 - 0.3 V at 20 uA (tt) ------------
* A: wide lvt follower near weak inversion (~41 uA at 20 uA in, gm ~0.9 mS), drives C_G1 through
* C1 (DR-4). R1 (res_high_po l 6.5, ~7 kOhm) carries I0 = ~27 uA (7 sink units on nd from the
* VGS/R reference below, switched off at idle) + 0.328*I(IN) (21 U at b). A also carries the
* extra ~17 uA of the damping sinks at n1 (below), which do not pass R1. The tracking part
* lowers the shift at low current, so D1 keeps more margin at 2 uA on the hot corners, and,
* being a copy of I(IN), it shrinks with the res_high_po corner (R1*I ~ R); the fixed part is
* now corner-free (VGS/R2, R2 of the same units). Positive-feedback gain R1*0.328*gm1 ~0.46
* at 50 uA (<= 0.5). The window: VSD1 >= ~0.2 V at 2 uA on ss_hot/ff_hot (terr) and <= ~0.47 V
* at 20 uA on ss_cold (OUT = 1.2 V, Rout); R2 (32 units) sets where in it D1 sits.
* C1 (27x27, ~0.7 pF) bypasses R1 above ~35 MHz (round 2: 5 pF 33%, 2.5 pF 26%, 1.25 pF 19%,
* at W 17.5 L 2.83; none at all rang at 72%); with M1 at 44 um2 and the extra follower current,
* 27x27 gave the lowest whole-cell step overshoot (19x19 13.4%, 23x23 11.4%, 27x27 10.2%,
* 32x32 9.8% at +32 uA in A).
xsha vdd in n1 vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.6 ps=140.6
xr1 n1 g1 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xc1 n1 g1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xsi1 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi5 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi6 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi7 g1 nd sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsit00 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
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
xsit15 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit16 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit17 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit18 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit19 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsit20 g1 b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- X level shifter: the same shifter at 1/7 current and width, so V(X) = V(D1) --------------
* R1x = 7 x R1 as seven units of R1 in series (matching); C1x = C1/7; gk drives only M5K.
* Sinks: 1 unit on nd (I0/7, switched by xswx) + 3 U at b (0.328*I(IN)/7), and 1 damping
* sink (W 1.25) at nx1 (1/7 of the 7 at n1).
xsxa vdd x nx1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr1x1 nx1 nx2 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x2 nx2 nx3 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x3 nx3 nx4 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x4 nx4 nx5 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x5 nx5 nx6 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x6 nx6 nx7 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x7 nx7 gk vss sky130_fd_pr__res_high_po_0p35 l=6.5
xc1x nx1 gk sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
xsxi1 gk nd swx vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsxit0 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsxit1 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsxit2 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- VGS/R reference for the shifters' fixed sinks (round 3) ----------------------------------
* The fixed part of the shift, R1*I0, used to come from VBN (constant-gm: I0 ~ 1/(mu R^2), so
* R1*I0 ~ 1/(mu R) grew with temperature and at the low-resistor corner while M1's VSG falls):
* VSD1 at 2 uA was 0.11 V on ff_hot (res low), terr 5.2%. Here I0 = 14 x VGS(xrr)/R2 with R2 = 32
* units of R1 (same res_high_po_0p35, l 6.5, heads and all): R1*I0 = (14/32) VGS(xrr) x (copy
* ratio) is free of the resistor corner and CTAT (lvt VGS at 1.25 uA pull-up, ~0.41-0.49 V).
* Loop: xrr holds r at its VGS (its current set by the W2 L2 VBP pull-up, ~1.25 uA); xrf (lvt,
* wide, weak inversion) passes VGS/R2 ~2 uA from the pfet diode xrpd; xrpc copies it into the
* nfet diode xrnd (W 1 L 2, half a sink unit, so each W 2 L 2 sink carries ~2x: ~4 uA).
* No zero-current state: with xrf off, r = 0, xrr is off, xrpu pulls q up and turns xrf on.
* xrpd W 20 L 0.5 keeps p (0.71 V at ss_cold) above r (0.49 V) so xrf stays saturated.
* Current from VDD: ~1.2 + 2 + 2 uA.
xrpu q vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr q r vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrf p q r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2_0 r r2_1 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_3 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_4 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_5 r2_5 r2_6 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_6 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_7 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_8 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_9 r2_9 r2_10 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_10 r2_10 r2_11 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_11 r2_11 r2_12 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_12 r2_12 r2_13 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_13 r2_13 r2_14 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_14 r2_14 r2_15 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_15 r2_15 r2_16 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_16 r2_16 r2_17 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_17 r2_17 r2_18 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_18 r2_18 r2_19 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_19 r2_19 r2_20 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_20 r2_20 r2_21 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_21 r2_21 r2_22 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_22 r2_22 r2_23 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_23 r2_23 r2_24 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_24 r2_24 r2_25 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_25 r2_25 r2_26 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_26 r2_26 r2_27 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_27 r2_27 r2_28 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_28 r2_28 r2_29 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_29 r2_29 r2_30 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_30 r2_30 r2_31 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr2_31 r2_31 vss vss sky130_fd_pr__res_high_po_0p35 l=6.5
xrpd p p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpc0 nd p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- extra follower current (round 3): damps the D1-G1 loop ----------------------------------
* The D1-G1 loop's damping goes as sqrt(gm(A) / gm1) at a given C on D1 and C_G1: 7 sinks of
* W 1.25 L 2 on nd (~2.5 uA each, ~17 uA) load A at n1, below R1 (no change of the R1 drop),
* and 1 on nx1 for A' (1/7, same density). Whole-cell test-mode step (tt): 28% -> 14% together
* with M1 at 44 um2 and C1 27x27. A fixed extra current works; the same current made to track
* I(IN) (b-gated units at n1) gave only 17-18%: b lags the step and moves VGS(A) against it.
xsan0 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan1 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan2 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan3 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan4 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan5 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsan6 n1 nd sws vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsanx0 nx1 nd swx vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* --- start-up (DR-3) ---------------------------------------------------------------------
* Detector: 8 U at b (Iin/8 when running, 250 nA at 2 uA) against a ~50 nA pull-up from a
* long VBP pfet. While the replica branch feeds less than ~0.4 uA into M5B (dead loop, or no
* input current), su is high and xsu pulls K down; once it carries current, su falls to ~0 V and
* xsu is off with VGS = 0 (pA at ff_hot). (4 U: su only 0.36 V low at 2 uA on ss_cold.)
xspu su vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu k su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdet0 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet1 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet2 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet3 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet4 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet5 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet6 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsdet7 su b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- idle gate: the shift collapses when I(IN) = 0 --------------------------------------------
* With IN = 0 the start-up (rightly) sees no current and pulls K down; M3 then pulls X to OUT,
* and M2 conducts at VSG = Vsh(0). With the fixed 35 uA sinks on, Vsh(0) was ~0.92 V and M2
* leaked 123 nA (tt) to 590 nA (ff_hot) into OUT. Here su also switches the fixed sinks off:
* run = NOT su (weak VBP pull-up, nfet pull-down) drives the source switches xsws (W 20, under
* the 7 fixed sinks and the 7 damping sinks, ~7 mV at 45 uA) and xswx (W 2.86, 1/7 of it, same
* drop under its two). A first
* version passed VBN to the sinks' gates through an nfet (vbs node): that RC on the bias gates
* left an 11.5 uA step-to-step ringing in the whole cell's supply current after start-up.
* A and A' then carry only the floors (two W 0.42 L 15 in series on VBN, ~10-30 nA), Vsh(0)
* falls to ~0.4 V and M2 leaks pA (1.7 pA tt, 15 pA ff_hot).
* The switch depends on I(M5A) = I(IN)/4, not on the shift, so it adds no regeneration to the
* D1 loop; between ~0.3 and ~1.5 uA in, the mirror runs with the small shift (M1 deeper in
* saturation, D1 lower), which the 2-50 uA range never uses.
xrun run vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunn run su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsws sws run vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswx swx run vss vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.5 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xfl1a g1 vbn fl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfl1b fl1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfl2a gk vbn fl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfl2b fl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- loop compensation -------------------------------------------------------------------
* C_K slows the regulation loop (X-node resonance ~100 MHz with the loop's inductive input):
* the output current follows M2 through M3 at any speed, so only Rout above ~1 MHz pays.
xck k vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* --- VBN line load (round 3) -----------------------------------------------------------------
* Moving the 8 fixed sinks from VBN to nd took ~0.27 pF of gate load off the VBN line, and the
* whole cell's bias then sat in its start-up stall (VBN ~0.43 V, ST high) for 10-20 us longer
* (10 us ramp: supply current up at 21.5 us instead of 10.6 us at ss_cold, 17.6 vs 11.8 us at
* tt). 0.25 pF MIM from VBN to VSS restores it (10.4 us ss_cold, 9.0 us tt). The stall itself
* is in the bias start-up, not here; this only keeps the line load the bias was timed with.
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends isemo_mirp
