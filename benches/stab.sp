ISEMO stab: overshoot of the output current after input and tester steps, and loop margins
* ==================================================================================================
* stab.sp: overshoot after input, output and tester steps; IAFCM loop margins (stab_loops)
* ==================================================================================================
* Run 1, normal mode: INP and INN step by +-25 mV (50 mV differential, 5 ns edges, through
* their 100 Ohm leads) at 3 us; I(OUTP) and I(OUTN) into isemo_load (2 pF, next stage,
* 10 kOhm to 0.85 V). Run 2, normal mode: the load's 0.85 V reference steps by +50 mV at 3 us
* (the output node moves through the load), I(OUTP) and I(OUTN) again. Run 3, test mode:
* ITA steps 20 -> 25 uA (5 ns) at 3 us, ITB = 20 uA, pads at 0.85 V; I(PADP), I(PADN).
* The time step is held to 0.25 ns: the mirror loops ring near 150 MHz, and a 2 ns step read
* their overshoot up to 9 points high. Each run ends 2.5 us after its step.
* overshoot_pct is each current's overshoot in percent of its own settled change, from the
* last sample before the step to the last of the run (isemo.measure overshoot, run by the post
* command on stab1.dat, stab2.dat and stab3.dat: 6 values). In run 2 the settled change is the
* output resistance's share (50 mV over Rout, 1-3 nA), while the output node's rise drives a
* displacement current of a few hundred nA through the cell's output capacitance: that spike
* counts as overshoot of that change, so run 2 reads in the 10^4 % (the current comes back to
* its final value without passing it). dev_outstep_na is run 2's peak deviation from its
* initial value in nA, as before.
* Loop margins: the post command then runs benches/stab_loops.py, which breaks each IAFCM loop
* (D1-G1 and K of the NMOS and PMOS mirror) in a probe copy of the mirror schematic inside a
* copy of the cell, at this run's corner, normal and test mode, and prints pm_<loop>[_tm]_deg
* and fc_<loop>[_tm]_mhz (no row judges them; see benches/stab_loops.sp).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 dc 0.85 pwl(0 0.85 3u 0.85 3.005u 0.85)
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
vpadp padp 0 0.85
vpadn padn 0 0.85
vap outp lp 0
van outn ln 0
xload lp ln vref vddl 0 isemo_load

.control
set num_threads=1
save i(vap) i(van) i(vpadp) i(vpadn)
tran 0.25n 5.5u 0 0.25n
wrdata stab1.dat i(vap) i(van)
alter @vsp[pwl] = [ 0 0.85 3u 0.85 3.005u 0.85 ]
alter @vsn[pwl] = [ 0 0.85 3u 0.85 3.005u 0.85 ]
alter @vref[pwl] = [ 0 0.85 3u 0.85 3.005u 0.90 ]
tran 0.25n 5.5u 0 0.25n
wrdata stab2.dat i(vap) i(van)
meas tran i0 find i(vap) at=2.9u
meas tran imax max i(vap) from=3u to=5.5u
meas tran imin min i(vap) from=3u to=5.5u
let dev = max(abs(imax - i0), abs(imin - i0)) * 1e9
echo "dev_outstep_na = $&dev"
alter @vref[pwl] = [ 0 0.85 3u 0.85 3.005u 0.85 ]
alter vtmi dc = 0
alter @iita[pwl] = [ 0 20u 3u 20u 3.005u 25u ]
alter iitb dc = 20u
tran 0.25n 5.5u 0 0.25n
wrdata stab3.dat i(vpadp) i(vpadn)
.endc
.end
