ISEMO idd: supply current at 1.8 V, taken from a transient
* ==================================================================================================
* idd.sp: supply current of the whole cell in normal mode, from a transient
* ==================================================================================================
* Normal mode, inputs at 0.85 V through 100 Ohm, outputs into isemo_load (whose next-stage
* V-I and bias have their own supply vddl, not counted). The transient starts from the
* operating point and runs 10 us; idd_ma is the average of the DUT's supply current over the
* last 5 us (a transient, since a failed operating point would silently become one).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.85
vsp sp 0 0.85
vsn sn 0 0.85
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
save i(vdd) i(vap) i(van)
tran 10n 10u
meas tran iavg avg i(vdd) from=5u to=10u
meas tran ioutp avg i(vap) from=5u to=10u
let idd = -iavg * 1e3
let ioffs = ioutp * 1e9
echo "idd_ma = $&idd"
echo "ioutp_offset_na = $&ioffs"
.endc
.end
