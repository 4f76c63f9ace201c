ISEMO startup: bias and mirror start-up after a supply ramp
* ==================================================================================================
* startup.sp: bias and mirror start-up after a supply ramp (10 us and 1 ms), and the dead-state op
* ==================================================================================================
* Normal mode, inputs at 0.85 V, outputs into isemo_load. VDD (and the load's own supply) ramp
* from 0 to vdd in 10 us (run 1) and in 1 ms (run 2). Judged from the ramp's end: the DUT's
* supply current within 2% of its final value (every bias branch: bias, tails, followers,
* mirrors and their loops); each output current within 0.4 uA (2% of the 20 uA bias) of its
* final value, which shows that all four mirrors run (a dead mirror leaves 20 uA on its output);
* the tails are inside the DUT's supply current. The post command
* (isemo.measure settle) prints t_settle_us for each, from files su1_*.dat and su2_*.dat.
* First, an operating point started with every mirror's K at 0 V (.nodeset, the dead state of
* DR-3) at the full supply: k_*_v print where each K ends and op_outp_ua/op_outn_ua the output
* currents (about 0 when all four mirrors run; about +-20 uA when one is dead).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1
* Gear (order 2) integration: with the trapezoidal rule the step in dV/dt at the ramp's end
* leaves the supply current alternating from one 20 ns sample to the next without decaying
* (383.3 / 385.7 uA at ss_cold_hv, schematic, this deck by hand), and the 2% band can read that
* numerical ringing as the cell's; gear damps it (384.5 uA flat) and leaves the cell's own settling.
* The mirror loops' own ringing (near 150 MHz) is not resolved by the 20 ns step with either method.
.option method=gear

.param tramp=10u
* the DC value serves the operating point below; the transients (uic) start from the PWL's 0 V
vdd  vdd  0 dc {vdd} pwl(0 0 {tramp} {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 {tramp} {vdd})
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
.nodeset v(xdut.xmn_a.k)=0 v(xdut.xmn_b.k)=0 v(xdut.xmp_a.k)=0 v(xdut.xmp_b.k)=0

.control
set num_threads=1
save i(vdd) i(vap) i(van) v(xdut.xmn_a.k) v(xdut.xmn_b.k) v(xdut.xmp_a.k) v(xdut.xmp_b.k)
op
let kna = v(xdut.xmn_a.k)
let knb = v(xdut.xmn_b.k)
let kpa = v(xdut.xmp_a.k)
let kpb = v(xdut.xmp_b.k)
let iop = i(vap) * 1e6
let ion = i(van) * 1e6
echo "k_mirn_a_v = $&kna"
echo "k_mirn_b_v = $&knb"
echo "k_mirp_a_v = $&kpa"
echo "k_mirp_b_v = $&kpb"
echo "op_outp_ua = $&iop"
echo "op_outn_ua = $&ion"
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
