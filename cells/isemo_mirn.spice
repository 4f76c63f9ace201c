* ==================================================================================================
* isemo_mirn: NMOS level-shifted improved active-feedback cascode current mirror (LS-IAFCM)
* One input, two regulated 1:1 outputs: the NMOS half of one side of ISEMO's output stage.
* ==================================================================================================
* After "Accurate and high output impedance current mirror suitable for CMOS current output
* stages" (Electronics Letters, 1997), Fig. 1f, with the input device's gate lifted above its
* drain by a level shifter (G1 = D1 + Vsh) and the same shifter repeated between X and M5K's gate,
* so that V(X) = V(D1) and M1, M2, M2', M5A, M5K share VGS and VDS at every input current.
*
* IN   : mirror input, sinks I0 +- i (2..50 uA)      OUT1 : regulated cascode output (0.5..1.2 V)
* OUT2 : second cascode output on the same K, into the PMOS mirror's input (about VDD - 0.3 V)
* VBN/VBP : bias gate voltages (nfet W2/L2 and pfet W8/L2 units sink/source 5 uA at tt)
* Internal nets: d1 (M1 drain), g1 (mirror gate), x (M2 drain), x2 (M2' drain), k (cascode
* gate), xr (M5A drain, replica of x), y (M5K drain), bb (M5B gate, dependent-source mirror),
* t1/t2 (top nodes of the D1-side and X-side shifters), gk (M5K gate), su/sd (start-up), zd
* (Zobel midpoint), flN_1/flN_2 (inside the floor stacks).
*
* Matched lvt unit W 2.5 L 5 (12.5 um2): M1, M2, M2' four units each (50 um2, for the 3 % mirror
* mismatch row), M5A and M5K one unit each (the 1/4-scale aux branches at equal current density).
* The X-side shifter is one unit of each D1-side shifter device (1/6, equal density).
.subckt isemo_mirn VDD VSS VBP VBN IN OUT1 OUT2

* --- D1-G1 loop damping: Rd from IN to D1, Zobel Cd + Rz from IN to VSS -------------------------
* Seen from IN the D1-G1 loop is 1/gm1 + Rd in series with an inductance (tau_t1 + tau_g1)/gm1,
* from the shifter's two poles (~100-200 MHz). Cd (~0.2 pF) is a floor on IN's capacitance, so
* the damping does not hang on the outside node (pair drain ~0.1 pF; ~0.03 pF in test mode); Rz
* (~6.6 kOhm) in series with it is the Zobel of that inductive source and takes the resonance's
* energy; Rd (~2.3 kOhm) then keeps IN only Rd*I above D1 (0.15 V at 50 uA, by hand).
xrd  IN d1 VSS sky130_fd_pr__res_high_po_0p35 l=2
xcd  IN zd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz  zd VSS VSS sky130_fd_pr__res_high_po_0p35 l=6

* --- matched mirror units, nfet_01v8_lvt W 2.5 L 5 --------------------------------------------
* L 5 for matching (area) and rds; lvt for a low G1, so the shifter's top node stays below VDD
* (DR-5). Vov ~0.28 V at 5 uA a unit (one unit as a diode, tt, schematic, by hand): gm/Id low
* enough for the mirror's noise share.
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

* M5A: dependent source (sinks Iin/4 into the replica branch); M5K: loop amplifier. One unit each.
xm5a xr g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5k y  gk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- cascodes and replica followers, nfet_01v8_lvt W 3.75 L 0.5 units -------------------------
* M3, M3': four units each (W/L 30), Vdsat ~0.1 V at 20 uA, so OUT1 may go down to 0.5 V with X
* near 0.33 V (tt; op of the mirror alone, schematic, by hand). M5D, M5E: one unit each at Iin/4, so VGS(M5D) = VGS(M5E) = VGS(M3) and
* xr = y = x.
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

* --- dependent-source mirror, pfet_01v8 W 6 L 1 units (Iin/24 each) ----------------------------
* M5B (six units, diode) takes M5A's Iin/4 and M5C (six units) returns it into K (the paper's
* I4K). The same gate bb feeds the shifters' tracking currents (Iin/2 into t1, Iin/12 into t2).
* L 1 keeps the M5B/M5C ratio within ~2 % with their VSD 0.4 V apart at 50 uA, and the gate
* load on bb small: bb lies in the mirror's signal path at 10 MHz.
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

* --- D1-side level shifter: G1 = D1 + Vsh, Vsh ~0.40 V at 20 uA (tt) ----------------------------
* Up: six source-tied pfet_01v8 followers W 1.5 L 0.5, in moderate inversion so that VSG, and with
* it Vsh, grows with Iin (D1 follows Vdsat1 from 2 to 50 uA) while its temperature drift stays
* small. Each is fed Iin/12 by two tracking units on bb, plus a ~30 nA floor from VBP (three
* W 0.42 L 15 in series): the floor keeps the shifter alive while bb is dead (start-up) and alone
* sets Vsh (~0.2 V) at IN = 0, which keeps M2 of an idle side near off.
* Down: six nfet_01v8_lvt followers W 5 L 0.35 (weak inversion, L at the lvt minimum, W small for
* a light gate load on t1), 5 uA each from VBN units: 30 uA to drive C_G1 (~0.8 pF).
* Vsh = VSG(pfet) - VGS(lvt nfet): the p and n thresholds enter with opposite signs, so D1 moves
* where they move apart (sf, fs) and with the pfet's larger temperature drift (docs/failures.md).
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
* ~0.45 V (K runs at X + VGS3 >= 0.6 V from 2 uA), so xmw is off (VGS = 0, pA). Idle cost: the
* ~90 nA pull-up of su. The detector is taken against VSS: one whose source sat on X would add
* its current to M2's.
xms  sd g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw  bb su sd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu su VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet su k VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D1-G1 dead state (DR-3, in .op too): with G1 at 0, M1 off and D1 pulled up by the input, the
* pfet followers are off and nothing lifts G1. xmcl lifts G1 whenever D1 rises above G1 by a VT;
* running, D1 sits Vsh below G1, so it is off (VGS <= -0.2 V, fA).
xmcl VDD d1 g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* xmjc caps IN at VDD + 0.6 V (an off pfet whose drain junction, p+ on IN in the VDD well,
* conducts there), so that an ideal input current source cannot drive IN to kilovolts in .op,
* where every gate-driven device, xmcl too, is off; running, the junction is reverse biased (pA).
xmjc IN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends isemo_mirn
