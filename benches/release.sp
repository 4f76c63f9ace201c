ISEMO release: each mirror let go from its dead state at full supply
* ==================================================================================================
* release.sp: one mirror held in its dead state for the operating point, then released
* ==================================================================================================
* Normal mode, inputs at 0.85 V, outputs into isemo_load, VDD at its full value from the start.
* First the working operating point (.op, .nodeset at running values; .ic does not act on it):
* idd_op_ua. Then a transient without uic: its initial operating point holds the nodes of the .ic
* line at their dead-state values (NMOS: G1, K, K2 at 0 V and bb at VDD; PMOS: G1 and K at VDD, b
* at 0 V), and at t = 0 they are let go. release.dat holds the DUT's supply current beside the
* working op's. This deck releases the NMOS mirror of side A; benches/release.py runs it once for
* each of the four mirrors, rewriting the .ic line, and prints the time from the release until the
* supply current stays within 2% of the working op's (isemo.measure settle_time, judged against
* the op, a lower bound of 25 us for a mirror still dead at the end).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1
.option method=gear

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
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
* running values (tt op): NMOS G1 0.75, K and K2 1.0, bb 1.0; PMOS G1 1.0, K 0.5, b 0.5
.nodeset v(xdut.xmn_a.g1)=0.75 v(xdut.xmn_a.k)=1.0 v(xdut.xmn_a.k2)=1.0 v(xdut.xmn_a.bb)=1.0
.nodeset v(xdut.xmn_b.g1)=0.75 v(xdut.xmn_b.k)=1.0 v(xdut.xmn_b.k2)=1.0 v(xdut.xmn_b.bb)=1.0
.nodeset v(xdut.xmp_a.g1)=1.0 v(xdut.xmp_a.k)=0.5 v(xdut.xmp_a.b)=0.5
.nodeset v(xdut.xmp_b.g1)=1.0 v(xdut.xmp_b.k)=0.5 v(xdut.xmp_b.b)=0.5
* the held mirror
.ic v(xdut.xmn_a.g1)=0 v(xdut.xmn_a.k)=0 v(xdut.xmn_a.k2)=0 v(xdut.xmn_a.bb)={vdd}

.control
set num_threads=1
save i(vdd)
op
let iop = -i(vdd)
set rdd = "$&iop"
let iop_ua = iop * 1e6
echo "idd_op_ua = $&iop_ua"
tran 10n 25u 0 25n
let idd = -i(vdd)
let rdd_v = 0 * idd + $rdd
wrdata release.dat idd rdd_v
.endc
.end
