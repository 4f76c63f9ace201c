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
* OUT2 : second regulated output (cascode gate K2 from its own loop), into the PMOS mirror's input
*        (about VDD - 0.3 V)
* VBN/VBP : bias gate voltages (nfet W2/L2 and pfet W8/L2 units sink/source 5 uA at tt)
* Internal nets: d1 (M1 drain), g1 (mirror gate), x (M2 drain), x2 (M2' drain), k and k2 (cascode
* gates of M3 and M3'), xr (M5A drain, replica of x), y and y2 (M5K and M5K2 drains), bb (M5B
* gate, dependent-source mirror), t1/t2/t3 (top nodes of the D1-, X- and X2-side shifters),
* t1b/t2b/t3b (the down followers' gates, below the trim resistors), gk and gk2 (M5K and M5K2
* gates), su/sd (start-up), vfx (switched supply of the followers' fixed current), q/tf/tr/tp/tn
* (threshold trim reference), zd (Zobel midpoint), flN_1/flN_2, flx_N, fly_N (floor stacks).
*
* Matched lvt unit W 2.5 L 5 (12.5 um2): M1, M2, M2' four units each (50 um2, for the 3 % mirror
* mismatch row), M5A, M5K and M5K2 one unit each (the 1/4-scale aux branches at equal current
* density). The X- and X2-side shifters are one unit of each D1-side shifter device (1/6, equal
* density). OUT2 has a regulation loop of its own (M5K2, M5E2, M5C2), so that its cascode gate
* does not follow OUT1: the two outputs stay apart when the filter drives them in antiphase.
.subckt isemo_mirn VDD VSS VBP VBN IN OUT1 OUT2

* --- D1-G1 loop damping: Rd from IN to D1, Zobel Cd + Rz from IN to VSS -------------------------
* Seen from IN the D1-G1 loop is 1/gm1 + Rd in series with an inductance (tau_t1 + tau_g1)/gm1,
* from the shifter's two poles (~100-200 MHz). Cd (11 x 11 um, ~0.25 pF) is a floor on IN's
* capacitance, so the damping does not hang on the outside node (pair drain ~0.1 pF; ~0.03 pF in
* test mode); Rz (l 4, ~4.7 kOhm) in series with it is the Zobel of that inductive source, low
* enough that Cd still loads IN at the 50 uA crossover (~80-100 MHz): D1-G1 loop 62-70 deg with
* 0.1 pF outside, 56-66 deg with 0.03 pF (tt, 2-50 uA, mirror chain alone, schematic). Each um more
* of Cd costs ~1.5 deg of excess phase at 10 MHz on ss_hot. Rd (~2.3 kOhm) keeps IN only Rd*I
* above D1 (0.15 V at 50 uA, by hand).
xrd  IN d1 VSS sky130_fd_pr__res_high_po_0p35 l=2
xcd  IN zd sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrz  zd VSS VSS sky130_fd_pr__res_high_po_0p35 l=4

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

* M5A: dependent source (sinks Iin/4 into the replica branch); M5K, M5K2: loop amplifiers of
* OUT1 and OUT2. One unit each.
xm5a  xr g1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5k  y  gk  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm5k2 y2 gk2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* --- cascodes and replica followers, nfet_01v8_lvt W 3.75 L 0.5 units -------------------------
* M3, M3': four units each (W/L 30), Vdsat ~0.1 V at 20 uA, so OUT1 may go down to 0.5 V with X
* near 0.33 V (tt; op of the mirror alone, schematic, by hand). M5D, M5E, M5E2: one unit each at
* Iin/4, so VGS(M5D) = VGS(M5E) = VGS(M3) and xr = y = x, y2 = x2.
xm3a OUT1 k x VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3b OUT1 k x VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3c OUT1 k x VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3d OUT1 k x VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3pa OUT2 k2 x2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3pb OUT2 k2 x2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3pc OUT2 k2 x2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm3pd OUT2 k2 x2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm5d bb k xr VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm5e k  k y  VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
xm5e2 k2 k2 y2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08

* --- dependent-source mirror, pfet_01v8 W 6 L 1 units (Iin/24 each) ----------------------------
* M5B (six units, diode) takes M5A's Iin/4 and M5C (six units) returns it into K (the paper's
* I4K), M5C2 (six units) into K2. The same gate bb feeds the shifters' tracking currents (Iin/2
* into t1, Iin/12 into t2 and t3).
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
xm5c21 k2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c22 k2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c23 k2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c24 k2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c25 k2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5c26 k2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* --- D1-side level shifter: G1 = D1 + Vsh, Vsh ~0.45 V at 20 uA (tt) ----------------------------
* Up: six source-tied pfet_01v8 followers W 6 L 0.35 (t1 = D1 + VSG), each fed Iin/12 by two
* tracking units on bb, plus a ~30 nA floor from VBP (three W 0.42 L 15 in series): the floor keeps
* the shifter alive while bb is dead (start-up) and alone sets Vsh at IN = 0, which keeps M2 of an
* idle side near off. L 0.3 sets Vsh's typical value (the trim below is zero at tt). A fixed
* ~0.3 uA a follower from VBP (xpfix, W 0.48 L 2) keeps the loop G1 -> M5A -> bb -> tracking ->
* t1 -> G1, which is positive, below a gain of ~0.4 at 2 uA (with it the D1-G1 loop had a right-half-
* plane pole at ff_hot, 2 uA) and flattens D1 - Vdsat1 against Iin.
* Down: six nfet_01v8_lvt followers W 5 L 0.35 from t1b, 5 uA each from VBN units: 30 uA to drive
* C_G1 (~0.8 pF). Each sits in an isolated p-well (deep n-well) tied to its source, G1: no body
* effect, so their gate t1b = G1 + VGS stays >= 0.2 V below VDD at 50 uA and 1.71 V.
* The threshold trim (below) sets t1b = t1 - Rs (Iref - I0): Vsh = VSG(pfet) - VGS(lvt) - Rs dI
* holds D1 56-141 mV above M1's Vdsat from 2 to 50 uA over tt, sf, fs, ss_hot, ss_cold and ff_hot
* (mirror alone, schematic; 2 VTn - |VTp| alone moved it from -65 to +258 mV).
xpf1 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpf2 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpf3 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpf4 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpf5 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpf6 VSS d1 t1 t1 sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
xnf1 VDD t1b g1 g1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf2 VDD t1b g1 g1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf3 VDD t1b g1 g1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf4 VDD t1b g1 g1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf5 VDD t1b g1 g1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnf6 VDD t1b g1 g1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb1 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb6 g1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- X-side level shifter: gk = X + Vsh, one unit of each of the above (1/6, equal density) ----
* (its trim at 1/6 of the current through 6 Rs: the same drop)
* With M5K's current = M5C's = Iin/4 its VGS equals VGS1, so x = d1 (the paper's matching).
xpfx VSS x t2 t2 sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptx1 t2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptx2 t2 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xplxa flx_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplxb flx_2 VBP flx_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplxc t2 VBP flx_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfx VDD t2b gk gk sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbx gk VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- X2-side level shifter: gk2 = X2 + Vsh, the X-side shifter's copy for OUT2's loop ----------
xpfx2 VSS x2 t3 t3 sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptx3 t3 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptx4 t3 bb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xplya fly_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplyb fly_2 VBP fly_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplyc t3 VBP fly_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfx2 VDD t3b gk2 gk2 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbx2 gk2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed part of the followers' current (see the D1-side shifter), switched by su through xpsw:
* off on an idle side (IN = 0, su high), where it would lift Vsh and let M2 leak (8 nA at ss_hot
* with it on, 0.4 nA off; mirror alone, schematic).
xpsw vfx su VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfix1 t1 VBP vfx VDD sky130_fd_pr__pfet_01v8 w=0.48 l=2 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xpfix2 t1 VBP vfx VDD sky130_fd_pr__pfet_01v8 w=0.48 l=2 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xpfix3 t1 VBP vfx VDD sky130_fd_pr__pfet_01v8 w=0.48 l=2 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xpfix4 t1 VBP vfx VDD sky130_fd_pr__pfet_01v8 w=0.48 l=2 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xpfix5 t1 VBP vfx VDD sky130_fd_pr__pfet_01v8 w=0.48 l=2 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xpfix6 t1 VBP vfx VDD sky130_fd_pr__pfet_01v8 w=0.48 l=2 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xpfixx t2 VBP vfx VDD sky130_fd_pr__pfet_01v8 w=0.48 l=2 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xpfixy t3 VBP vfx VDD sky130_fd_pr__pfet_01v8 w=0.48 l=2 ad=0.1392 as=0.1392 pd=1.54 ps=1.54

* --- threshold trim of the three shifts ------------------------------------------------------
* Without it D1 - Vdsat1 follows 2 VTn - |VTp| (sf: M1 in triode at 20 uA; fs, ss_hot: D1 and X
* too high for OUT at 0.5 V). Reference: q = VSG of a pfet (xtps, gate on VSS), two lvt followers
* down, tr = VSG(p) - 2 VGS(lvt) (~0.1 V at tt) across R2: Iref = tr/R2 moves with |VTp| - 2 VTn.
* Each shifter gets Iref out of its lower node (t1b) and I0 into it, and the same pair the other
* way at its upper node (t1), so Rs carries Iref - I0 and the followers carry only their own
* current. I0 (VBP/VBN units, ~2.5 uA) equals Iref at tt; Rs/R2 = 2 sets the trim's gain, fitted on
* the mirror alone (schematic) over tt, sf, fs, ss_hot, ss_cold and ff_hot at 2, 20 and 50 uA.
* The bypass MIMs keep Rs out of the D1-G1 loop above ~1 MHz. Current: ~15 uA a mirror.
xtq q VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtps VSS VSS q q sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtf1 VDD q tf VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtf2 tp tf tr VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtr2 tr VSS VSS sky130_fd_pr__res_high_po_0p35 l=44
* Iref copies: pfet diode tp (six W 2 L 4 units), nfet diode tn fed by six pfet copies
xtpda tp tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpdb tp tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpdc tp tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpdd tp tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpde tp tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpdf tp tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpca tn tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpcb tn tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpcc tn tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpcd tn tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpce tn tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpcf tn tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnda tn tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtndb tn tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtndc tn tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtndd tn tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnde tn tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtndf tn tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I0 units: pfet W 2 L 7.2 on VBP and nfet W 0.5 L 6 on VBN, ~0.43 uA each, as an Iref unit at tt
* t1: 6 unit(s) of each, Rs = 2 x res_high_po l 44
xts1a t1 tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtk1a t1b tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp1a t1b VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn1a t1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts1b t1 tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtk1b t1b tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp1b t1b VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn1b t1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts1c t1 tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtk1c t1b tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp1c t1b VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn1c t1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts1d t1 tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtk1d t1b tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp1d t1b VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn1d t1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts1e t1 tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtk1e t1b tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp1e t1b VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn1e t1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts1f t1 tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtk1f t1b tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp1f t1b VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn1f t1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrs1_0 t1 rs1_1 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs1_1 rs1_1 t1b VSS sky130_fd_pr__res_high_po_0p35 l=44
* t2: 1 unit(s) of each, Rs = 12 x res_high_po l 44
xts2a t2 tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtk2a t2b tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp2a t2b VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn2a t2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrs2_0 t2 rs2_1 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_1 rs2_1 rs2_2 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_2 rs2_2 rs2_3 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_3 rs2_3 rs2_4 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_4 rs2_4 rs2_5 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_5 rs2_5 rs2_6 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_6 rs2_6 rs2_7 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_7 rs2_7 rs2_8 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_8 rs2_8 rs2_9 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_9 rs2_9 rs2_10 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_10 rs2_10 rs2_11 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs2_11 rs2_11 t2b VSS sky130_fd_pr__res_high_po_0p35 l=44
* t3: 1 unit(s) of each, Rs = 12 x res_high_po l 44
xts3a t3 tp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtk3a t3b tn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbp3a t3b VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=7.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn3a t3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrs3_0 t3 rs3_1 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_1 rs3_1 rs3_2 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_2 rs3_2 rs3_3 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_3 rs3_3 rs3_4 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_4 rs3_4 rs3_5 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_5 rs3_5 rs3_6 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_6 rs3_6 rs3_7 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_7 rs3_7 rs3_8 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_8 rs3_8 rs3_9 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_9 rs3_9 rs3_10 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_10 rs3_10 rs3_11 VSS sky130_fd_pr__res_high_po_0p35 l=44
xtrs3_11 rs3_11 t3b VSS sky130_fd_pr__res_high_po_0p35 l=44
xtc1 t1 t1b sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xtc2 t2 t2b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xtc3 t3 t3b sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* --- compensation of the K and K2 loops --------------------------------------------------------
* C_K on each loop amplifier's high-impedance node (K, K2 through the diodes M5E, M5E2): the loop
* gain falls as gm5k/(s C_K) well before the shifter copy's pole (t2, t3: pfet follower at Iin/12).
* 10 x 10 um (~0.2 pF): 77-84 deg at 2-50 uA on tt, ss_hot and ff_hot (mirror chain alone,
* schematic). The output current follows M2 through M3 at any speed: only Rout above a few MHz pays.
xck  k  VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xck2 k2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* --- start-up on K (DR-3) -----------------------------------------------------------------------
* Dead state: K low, M5D off, bb near VDD and carrying nothing. xms, an lvt copy of M1 at 1/19 of
* its W/L, pulls Iin/19 out of bb through xmw (~1 uA at 20 uA in) and M5C returns it into K: bb's
* ~1.8 pF of gates falls by a VT in ~1.5 us. A copy of the input, it gives an idle side (IN = 0)
* only M1's leak / 19. xmdet pulls su low once K exceeds ~0.45 V (K runs at X + VGS3 >= 0.6 V
* from 2 uA), so xmw is off (VGS = 0, pA). Idle cost: the ~90 nA pull-up of su. The detector is
* taken against VSS: one whose source sat on X would add its current to M2's.
xms  sd g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmw  bb su sd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu su VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdet su k VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D1-G1 dead state (DR-3): D1 at VDD, M1 off, the shifter's top low (bb dead, su high) and G1
* held down by the six VBN sinks (30 uA at tt, ~40 uA at ff 0 C). xmcl lifts G1 whenever D1 rises
* above G1 by a VT; lvt W 1 L 0.5 out-pulls the sinks at ff, 1.71 V, 0 C (G1 to ~0.5 V, where M1
* takes the input current). Running, D1 sits Vsh below G1 (idle: 0.2 V): off, pA.
xmcl VDD d1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* xmjc caps IN at VDD + 0.6 V (an off pfet whose drain junction, p+ on IN in the VDD well,
* conducts there), so that an ideal input current source cannot drive IN to kilovolts in .op,
* where every gate-driven device, xmcl too, is off; running, the junction is reverse biased (pA).
xmjc IN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends isemo_mirn
