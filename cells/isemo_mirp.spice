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
*   run (idle gate), sws swx (sources of the gated fixed sinks), fl1 fl2 (floor stacks).
* Bias from VDD at 20 uA in (tt): replica 5 + loop 5 + follower A ~40 + A' ~6 + pull-ups 0.1
*   = 57 uA aux (measured 56.8), plus the 20 uA that M1 passes to IN and M2 to OUT.
.subckt isemo_mirp VDD VSS VBP VBN IN OUT

* --- matched mirror quad: equal L, M5A and M5K at 1/4 width (equal current density) ---------
* M1, M2: W 18.5 L 3 (55.5 um2, W/L 6.2 as in the first cut, so VSG and gm/Id ~6.3 at 20 uA
* are unchanged and G1 keeps ~0.15 V at 50 uA on ss_cold). The smaller area (first cut 71.4 um2)
* raises M1's fT by ~1.3x and cuts C_G1, which sets the D1-G1 loop's damping: block-bench
* overshoot 57% -> 22% (DR-4). Mismatch: sigma_VT 5.86/sqrt(55.5) = 0.79 mV um; the 50-sample
* 3 sigma at 20 uA was 1.96% at 71.4 um2 and 3.0-3.3% at 36 um2 (too small).
* Noise: M1 and M2 of both PMOS mirrors give ~9% of the whole cell's output noise power at
* 10 MHz (first cut, tt); a higher Vov does not fit the 50 uA ss_cold headroom (VSG 1.69 V
* at gm/Id 5), so W/L is kept.

xm1 in g1 vdd vdd sky130_fd_pr__pfet_01v8 w=18.5 l=3 ad=5.365 as=5.365 pd=37.58 ps=37.58
xm2 x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=18.5 l=3 ad=5.365 as=5.365 pd=37.58 ps=37.58
xm5a a g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.625 l=3 ad=1.341 as=1.341 pd=9.83 ps=9.83
xm5k e gk vdd vdd sky130_fd_pr__pfet_01v8 w=4.625 l=3 ad=1.341 as=1.341 pd=9.83 ps=9.83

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
* C1 (DR-4). R1 (res_high_po l 6.5, ~7 kOhm) carries I0 = ~34 uA (7 VBN units, switched off
* at idle, below) + 0.328*I(IN) (21 U at b). The tracking part lowers the shift at low
* current, so D1 keeps more margin at 2 uA on the hot corners (VSD1 0.156 V ss_hot,
* 0.139 V ff_hot), and,
* being a copy of I(IN), it shrinks with the res_high_po corner (R1*I ~ R) where the VBN part
* grows (R1*I0 ~ 1/R under the constant-gm bias). Positive-feedback gain R1*0.328*gm1 ~0.46
* at 50 uA (<= 0.5). R1 sets the balance between the hot corners at 2 uA (D1 too high) and
* ss_cold at 20 uA (D1 too low for OUT = 1.2 V): l 5.2 gave whole-cell terr 1.0% at 2 uA
* ff_hot but Rout 2.6 MOhm at 1.2 V ss_cold; l 6.2 21 MOhm; l 6.9 75 MOhm.
* C1 (25x25, ~0.6 pF) bypasses R1 above ~40 MHz: smaller C1 lowered the overshoot (5 pF 33%,
* 2.5 pF 26%, 1.25 pF 19%, at W 17.5 L 2.83); none at all rang at 72%.
xsha vdd in n1 vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.6 ps=140.6
xr1 n1 g1 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xc1 n1 g1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xsi1 g1 vbn sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2 g1 vbn sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi3 g1 vbn sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi4 g1 vbn sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi5 g1 vbn sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi6 g1 vbn sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi7 g1 vbn sws vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* Sinks: 1 VBN unit (I0/7, switched by xswx) + 3 U at b (0.328*I(IN)/7).
xsxa vdd x nx1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr1x1 nx1 nx2 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x2 nx2 nx3 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x3 nx3 nx4 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x4 nx4 nx5 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x5 nx5 nx6 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x6 nx6 nx7 vss sky130_fd_pr__res_high_po_0p35 l=6.5
xr1x7 nx7 gk vss sky130_fd_pr__res_high_po_0p35 l=6.5
xc1x nx1 gk sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45
xsxi1 gk vbn swx vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsxit0 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsxit1 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsxit2 gk b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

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
* 7 VBN units, ~5 mV at 35 uA) and xswx (W 2.86, 1/7 of it, same drop under 1 unit). A first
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

.ends isemo_mirp
