* isemo_mirn: NMOS level-shifted improved active-feedback cascode current mirror (LS-IAFCM)
* after "Accurate and high output impedance current mirror suitable for CMOS current output
* stages" (Electronics Letters, 1997), Fig. 1f, with the input device's gate lifted above its
* drain by a level shifter (G1 = D1 + Vsh) and the same shifter repeated between X and M5K's gate,
* so that V(X) = V(D1) and M1, M2, M2', M5A, M5K share VGS and VDS at every input current.
*
* IN   : mirror input, sinks I0 +- i (2..50 uA)      OUT1 : regulated cascode output (0.5..1.2 V)
* OUT2 : second cascode output on the same K, into the PMOS mirror's input (about VDD - 0.3 V)
* VBN/VBP : bias gate voltages (nfet W2/L2 and pfet W8/L2 units sink/source 5 uA at tt)
* Supply current (tt, 1.8 V, IN 20 uA): ~57 uA from VDD besides the IN/OUT1/OUT2 currents.
* IN sits 0.39 V (20 uA) to 0.60 V (50 uA) at tt (blk_isemo_mirn.sp); it is clamped to VDD + 0.6 V
* by xmjc (DC only).
*
* Internal nets: d1 (M1 drain), g1 (mirror gate), x (M2 drain), x2 (M2' drain), k (cascode
* gate), xr (M5A drain, replica of x), y (M5K drain), bb (M5B gate, dependent-source mirror),
* t1/t2 (top nodes of the D1-side and X-side shifters), gk (M5K gate), su/sd (start-up), zd
* (Zobel midpoint),
* flN_1/flN_2 (inside the floor stacks).
*
* Units: the matched lvt mirror unit is W=2.5 L=5 (12.5 um2); M1, M2, M2' are 4 units each
* (50 um2, DR-8: 3-sigma mirror error 2.4% at tt, 2.6% at ss_cold from 50 seeded samples; L=4
* gave 3.0%), M5A and M5K one unit each (the 1/4-scale aux branches at equal current density).
* The X-side shifter is 1/6 of the D1-side one (one unit against six), at equal density.
.subckt isemo_mirn VDD VSS VBP VBN IN OUT1 OUT2

* --- D1-G1 loop damping: Rd between IN and M1's drain, Zobel Cd + Rz from IN to VSS -------------
* Seen from IN the loop is 1/gm1 + Rd in series with an inductance (tau_t1 + tau_g1)/gm1 (the
* shifter's two poles, ~100-200 MHz); with the pair's drain (~0.1 pF) alone it rings, and in test
* mode, where IN sees only the switch and the tester (~0.03 pF), even harder. Cd (~0.2 pF) sets a
* floor on the input capacitance, so the damping no longer hangs on the outside node, and Rz in
* series with it (the Zobel of an inductive source, Rz ~6.6 kOhm) takes the resonance's energy,
* which lets Rd drop to ~2.3 kOhm: IN sits only Rd*I above D1 (0.06 V at 20 uA, 0.15 V at 50 uA;
* IN 0.60 V at 50 uA). blk_isemo_mirn.sp at tt, 0.1 pF outside: step overshoot 3.1%, lag 11.6 deg
* at 10 MHz (with the L=4 units: 1.9%, ~10 deg; 2.1% with 0.03 pF and 7.8% at ss 0 C, nominal
* res, were measured at L=4 and not again).
xrd  IN d1 VSS sky130_fd_pr__res_high_po_0p35 l=2
xcd  IN zd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz  zd VSS VSS sky130_fd_pr__res_high_po_0p35 l=6

* --- matched mirror units, nfet_01v8_lvt W=2.5 L=5 ---------------------------------------------
* Vov 0.28 V, Vdsat 0.25 V at 5 uA a unit (tt, one unit as a diode); L=5 for matching (area)
* and rds; lvt keeps the shifter's top node low (DR-5). L=6 would reach 2.0% 3-sigma but costs
* 1.8 deg more at 10 MHz on ss_hot (C_G1).
xm1a d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1b d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1c d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1d d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2a x g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2b x g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2c x g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2d x g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2pa x2 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2pb x2 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2pc x2 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2pd x2 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* M5A (dependent source, sinks Iin/4) and M5K (loop amplifier), one unit each
xm5a xr g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5k y  gk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- cascodes and replica followers, nfet_01v8_lvt W=3.75 L=0.5 units -------------------------
* M3 = 4 units (W/L 30): Vdsat <= 0.1 V at 20 uA, so OUT1 may fall to 0.5 V with X at 0.33 V (tt)
* to 0.43 V (ss_hot): Rout >= 62 MOhm there (rout bench).
* M5D and M5E are one unit each at Iin/4: VGS(M5D) = VGS(M5E) = VGS(M3), so xr = y = x.
xm3a OUT1 k x VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3b OUT1 k x VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3c OUT1 k x VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3d OUT1 k x VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3pa OUT2 k x2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3pb OUT2 k x2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3pc OUT2 k x2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3pd OUT2 k x2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm5d bb k xr VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm5e k  k y  VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08

* --- PMOS dependent-source mirror, pfet_01v8 W=6 L=1 units (Iin/24 each) ---------------------
* M5B (6 units, diode) takes M5A's Iin/4; M5C (6 units) returns it into K (the paper's I4K).
* The same gate bb feeds the shifters' tracking currents (Iin/2 into t1, Iin/12 into t2). L=1
* holds the M5B/M5C ratio to ~2% with their VSD 0.4 V apart at 50 uA; what is left only moves
* M5K's VGS by a few mV, which reaches the output through M2's rds (second order).
xm5b1 bb bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5b2 bb bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5b3 bb bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5b4 bb bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5b5 bb bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5b6 bb bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c1 k  bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c2 k  bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c3 k  bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c4 k  bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c5 k  bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c6 k  bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* --- D1-side level shifter: G1 = D1 + Vsh, Vsh 0.40 V at 20 uA (tt) ----------------------------
* Up: six source-tied pfet_01v8 followers W=1.5 L=0.5 (moderate inversion), each fed Iin/12 by
* two tracking units on bb (Iin/2 in all) plus a ~30 nA floor from VBP (three W=0.42 L=15 in
* series). VSG grows with Iin, so Vsh tracks the input and D1 keeps Vdsat1 + 55 mV from 2 to
* 50 uA at every corner (DR-6). W=1.5 against the first W=5 (weak inversion): the shift's
* temperature drift falls (W=5: Vsh 0.35 V tt, 0.26 V ss_hot, so X = D1 = 0.49 V at 20 uA on
* ss_hot and OUT1 at 0.5 V left M3 linear, Rout 3.9 MOhm); now D1 0.33 V tt, 0.43 V ss_hot at
* 20 uA. W=1 gave D1 - Vdsat1 only 31 mV at 50 uA (the shift tracks too hard).
* The floor keeps the shifter alive while bb is dead (start-up); at IN = 0 it
* alone sets Vsh (~0.2 V), which holds M2 near off: a floor of one L=15 device (~90 nA) left
* 11 nA in an idle side's OUT1 at ff_hot, the stack of three 3 nA (with the W=5 followers; with
* W=1.5, tm_terr at ff_hot moved from -0.071 to -0.111 points, so the idle leak grew ~1 nA).
* Down: six nfet_01v8_lvt followers W=5 L=0.35 (weak inversion, L at the lvt minimum; W=5 rather
* than 10 halves their gate load on t1, which damps the loop better, for ~25 mV more VGS), 5 uA
* each from VBN units: 30 uA into C_G1 ~0.8 pF. t1 sits 0.09 V below VDD at 50 uA on ss_cold and
* ss_hot (terr bench, t1_top_mv), short of the plan's 0.15 V (DR-5); terr at 50 uA holds there.
xpf1 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpf2 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpf3 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpf4 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpf5 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpf6 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpt1 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt2 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt3 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt4 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt5 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt6 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt7 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt8 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt9 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt10 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt11 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt12 t1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpl1a fl1_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1b fl1_2 VBP fl1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1c t1 VBP fl1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2a fl2_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2b fl2_2 VBP fl2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2c t1 VBP fl2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl3a fl3_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl3b fl3_2 VBP fl3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl3c t1 VBP fl3_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl4a fl4_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl4b fl4_2 VBP fl4_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl4c t1 VBP fl4_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl5a fl5_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl5b fl5_2 VBP fl5_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl5c t1 VBP fl5_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl6a fl6_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl6b fl6_2 VBP fl6_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl6c t1 VBP fl6_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf1 VDD t1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf2 VDD t1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf3 VDD t1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf4 VDD t1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf5 VDD t1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf6 VDD t1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb1 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb6 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- X-side level shifter: gk = X + Vsh, one unit of each of the above (1/6, equal density) ----
* With M5K's current = M5C's = Iin/4 its VGS equals VGS1, so x = d1 (the paper's matching).
xpfx VSS x t2 t2 sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xptx1 t2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptx2 t2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xplxa flx_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplxb flx_2 VBP flx_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplxc t2 VBP flx_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfx VDD t2 gk VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbx gk VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- start-up on K (DR-3) -----------------------------------------------------------------------
* Dead state: K low, M5D off, bb carries nothing (the shifters run on their floors, so G1 is
* right). xms, a small nfet_01v8 copy on G1, then pulls ~1 uA (at 20 uA) out of bb through xmw,
* and M5C returns it into K. Being a copy of the input (and of higher VT than the lvt mirror),
* it gives an idle side (IN = 0, G1 ~0.2 V) next to nothing. xmdet pulls su low once K exceeds
* ~0.45 V (K runs at X + VGS3 >= 0.6 V from 2 uA), so xmw is off (VGS = 0, nfet_01v8, pA).
* Idle cost: the ~90 nA pull-up of su. (The plan's K > X + 0.4 V detector is taken against VSS
* here: a detector whose source sat on X would add its current to M2's.)
xms  sd g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw  bb su sd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu su VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet su k VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* D1-G1 dead state (DR-3 in .op too): with G1 at 0, M1 off and D1 pulled up by the input,
* the pfet followers are off and nothing lifts G1 (an ideal input source then finds an .op with
* IN at kilovolts). xmcl lifts G1 whenever D1 rises above G1 by a VT; running, D1 sits Vsh
* (0.2-0.5 V) below G1, so it is off (VGS <= -0.2 V, fA) and adds nothing to the matched path.
xmcl VDD d1 g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xmcl alone does not hold at DC when IN is fed by an ideal current source: IN then climbs to
* kilovolts, where every gate-driven device (xmcl too) is off by mobility degradation. xmjc, an
* off pfet whose drain junction (p+ on IN, well at VDD) conducts above VDD + 0.6 V, caps IN there,
* so xmcl sees D1 - G1 ~ 2 V and lifts G1. Running, the junction is reverse biased (pA, ~2 fF).
xmjc IN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends isemo_mirn
