ISEMO psr: supply dependency 100 (dIout/dVDD)/Iin at 20 uA (stretch row)
* ==================================================================================================
* psr.sp: supply dependency of the test-mode pad currents at 20 uA
* ==================================================================================================
* Test mode reading side A (ITA = 20 uA, ITB = 0); pads forced at 0.85 V. The supply is the
* corner's vdd plus vstep, stepped -25, 0, +25 mV; sd_pct_per_v is the slope of each pad
* current over the supply (end points), in percent of 20 uA per volt: PADN carries NMOS_A out1,
* PADP the NMOS_A out2 -> PMOS_A chain. The tester current is ideal, so this is the cell's own
* dependency. reltol 1e-6.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd0 vdd0 0 {vdd}
vstep vdd vdd0 0
vsp sp 0 0.85
vsn sn 0 0.85
xsrc sp sn inp inn 0 isemo_src
vtmi tmi 0 0
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
iita 0 ita 20u
iitb 0 itb 0
rita ita 0 100meg
ritb itb 0 100meg
rop outp vref 10k
ron outn vref 10k
vref vref 0 0.85
vpadp padp 0 0.85
vpadn padn 0 0.85

.control
set num_threads=1
dc vstep -0.025 0.025 0.025
let sp = 100 * (i(vpadp)[2] - i(vpadp)[0]) / 0.05 / 20e-6
let sn = 100 * (i(vpadn)[2] - i(vpadn)[0]) / 0.05 / 20e-6
echo "sd_pct_per_v = $&sp"
echo "sd_pct_per_v = $&sn"
.endc
.end
