ISEMO thd: THD of the differential output current, 300 mVpp differential at 1 MHz
* ==================================================================================================
* thd.sp: THD of the differential output current, 300 mVpp differential input at 1 MHz
* ==================================================================================================
* Normal mode, the same drive and load as benches/gm.sp; each input swings +-75 mV about 0.85 V
* (150 mV peak differential). The transient runs 2 us to settle and 4 periods after; wrdata
* writes I(OUTP) and I(OUTN) and the post command (isemo.measure thd --diff) prints thd_db of
* I(OUTP) - I(OUTN) over the last 4 periods, and its hd3_db.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.85
vsp sp 0 dc 0.85 sin(0.85 0.075 1meg 0 0 0)
vsn sn 0 dc 0.85 sin(0.85 0.075 1meg 0 0 180)
xsrc sp sn inp inn 0 isemo_src
vtmi tmi 0 {vdd}
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
rita ita 0 100meg
ritb itb 0 100meg
vpadp padp 0 0.85
vpadn padn 0 0.85
vap outp lp 0
van outn ln 0
xload lp ln vref vddl 0 isemo_load

.control
set num_threads=1
save i(vap) i(van)
tran 1n 6u 0 1n
wrdata thd.dat i(vap) i(van)
let ipk = vecmax(i(vap)) * 1e6
echo "ipeak_ua = $&ipk"
.endc
.end
