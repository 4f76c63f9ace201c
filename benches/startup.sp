ISEMO startup: bias and mirror start-up after a supply ramp
* Normal mode, inputs at 0.85 V, outputs into isemo_load. VDD (and the load's own supply) ramp
* from 0 to vdd in 10 us (run 1) and in 1 ms (run 2). Judged from the ramp's end: the DUT's
* supply current within 2% of its final value (every bias branch: bias, tails, followers,
* mirrors and their loops); each output current within 0.4 uA (2% of the 20 uA bias) of its
* final value, which shows that all four mirrors run (a dead mirror leaves 20 uA on its output);
* the tails are inside the DUT's supply current. The post command
* (isemo.measure settle) prints t_settle_us for each, from files su1_*.dat and su2_*.dat.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1

.param tramp=10u
vdd  vdd  0 dc 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 dc 0 pwl(0 0 {tramp} {vdd})
vref vref 0 0.85
vsp sp 0 0.85
vsn sn 0 0.85
xsrc sp sn inp inn 0 isemo_src
* the control inverters' inputs: TM's pulled to the supply (TM low), RST_N's to ground
rtmi tmi vdd 10k
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
rita ita 0 100meg
ritb itb 0 100meg
rpadp padp vref 100meg
rpadn padn vref 100meg
vap outp lp 0
van outn ln 0
xload lp ln vref vddl 0 isemo_load

.control
set num_threads=1
save i(vdd) i(vap) i(van)
tran 10n 40u 0 20n uic
let idd = -i(vdd)
wrdata su1_idd.dat idd
wrdata su1_out.dat i(vap) i(van)
alterparam tramp=1m
reset
tran 1u 1.04m 0 0.2u uic
let idd = -i(vdd)
wrdata su2_idd.dat idd
wrdata su2_out.dat i(vap) i(van)
.endc
.end
