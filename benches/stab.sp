ISEMO stab: overshoot after input, output and tester steps, and loop margins
* ==================================================================================================
* stab.sp: overshoot after input, output and tester steps; IAFCM loop margins (stab_loops)
* ==================================================================================================
* Run 1, normal mode: INP and INN step by +-25 mV (50 mV differential, 5 ns edges, through
* their 100 Ohm series resistors) at 3 us; I(OUTP) and I(OUTN) into isemo_load (2 pF, next stage,
* 10 kOhm to 0.85 V). Run 2, test mode, ITA = ITB = 20 uA: PADP and PADN step 0.85 -> 0.90 V
* (1 ns edge) at 3 us, which steps both output nodes through PP and PN; the regulated node X of
* each mirror (NMOS_A, NMOS_B, PMOS_A, PMOS_B) is read. Run 3, test mode: ITA steps 20 -> 25 uA
* (5 ns) at 3 us, ITB = 20 uA, pads at 0.85 V; I(PADP), I(PADN).
* The time step is held to 0.25 ns: the mirror loops ring near 150 MHz, and a 2 ns step read
* their overshoot up to 9 points high. Each run ends 2.5 us after its step.
* overshoot_pct (post command, isemo.measure, 8 values):
*  - runs 1 and 3 (overshoot, stab1.dat, stab3.dat): each current's overshoot in percent of its
*    own settled change, from the last sample before the step to the last of the run;
*  - run 2 (ring, stab2.dat): each X's overshoot past its own settled value after its largest
*    excursion, in percent of that excursion. The outputs' edge kicks X through M3 and the K
*    loop brings it back, so the second extreme over the first is that loop's overshoot. Not
*    read against X's settled change: +7 uV after a 1.2 mV kick (NMOS X, tt, schematic); nor
*    on I(PADP), whose response is mostly the edge's charge into the output node (~9 uA, tt).
*    OUT2 does not follow the pads (X2 sees only the PMOS mirror's input move), so X2 is not
*    read: the K2 loop stands on loop_pm.
* Loop margins: the post command then runs benches/stab_loops.py, which breaks each IAFCM loop
* (D1-G1, K and, where the NMOS mirror has it, K2 of the NMOS mirror; D1-G1 and K of the PMOS
* mirror) in probe copies of the mirrors as this run simulates them (its cells.spice: extracted
* or schematic), at this run's corner, in normal mode and in test mode at 2, 20 and 50 uA, and
* prints each margin as loop_pm_deg (row loop_pm), with pm_<loop>_<state>_deg and
* fc_<loop>_<state>_mhz (see benches/stab_loops.sp).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.85
vsp sp 0 dc 0.85 pwl(0 0.85 3u 0.85 3.005u 0.875)
vsn sn 0 dc 0.85 pwl(0 0.85 3u 0.85 3.005u 0.825)
xsrc sp sn inp inn 0 isemo_src
vtmi tmi 0 {vdd}
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
iita 0 ita dc 0 pwl(0 0 3u 0 3.005u 0)
iitb 0 itb dc 0
rita ita 0 100meg
ritb itb 0 100meg
vpadp padp 0 dc 0.85 pwl(0 0.85 3u 0.85 3.001u 0.85)
vpadn padn 0 dc 0.85 pwl(0 0.85 3u 0.85 3.001u 0.85)
vap outp lp 0
van outn ln 0
xload lp ln vref vddl 0 isemo_load

.control
set num_threads=1
save i(vap) i(van) i(vpadp) i(vpadn) v(xdut.xmn_a.x) v(xdut.xmn_b.x) v(xdut.xmp_a.x) v(xdut.xmp_b.x)
tran 0.25n 5.5u 0 0.25n
wrdata stab1.dat i(vap) i(van)
alter @vsp[pwl] = [ 0 0.85 3u 0.85 3.005u 0.85 ]
alter @vsn[pwl] = [ 0 0.85 3u 0.85 3.005u 0.85 ]
alter vtmi dc = 0
alter @iita[pwl] = [ 0 20u 3u 20u 3.005u 20u ]
alter iitb dc = 20u
alter @vpadp[pwl] = [ 0 0.85 3u 0.85 3.001u 0.90 ]
alter @vpadn[pwl] = [ 0 0.85 3u 0.85 3.001u 0.90 ]
tran 0.25n 5.5u 0 0.25n
wrdata stab2.dat v(xdut.xmn_a.x) v(xdut.xmn_b.x) v(xdut.xmp_a.x) v(xdut.xmp_b.x)
alter @vpadp[pwl] = [ 0 0.85 3u 0.85 3.001u 0.85 ]
alter @vpadn[pwl] = [ 0 0.85 3u 0.85 3.001u 0.85 ]
alter @iita[pwl] = [ 0 20u 3u 20u 3.005u 25u ]
tran 0.25n 5.5u 0 0.25n
wrdata stab3.dat i(vpadp) i(vpadn)
.endc
.end
