ISEMO device characterisation: VGS and gm/Id of each device type at 20 uA
* ==================================================================================================
* devchar.sp: VGS, gm/Id and channel-noise factor of each device type ISEMO uses, at 20 uA
* ==================================================================================================
* Each device is diode-connected (VDS = VGS) and fed 20 uA; gm/Id is taken from a
* +-1% step of the current (dI/dV over I). W = 10 um, L = 1 um for the three MOS
* types that ISEMO uses; a second pfet_01v8 at L = 0.5 um shows the short-channel VT.
* The R line is the res_high_po_0p35 sheet value: a 0.35 x 35 um bar (100 squares).
* gamma_*: white channel-noise factor, drain-current noise density over 4kT gm at 10 MHz.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option num_threads=1

vdd vdd 0 {vdd}
in  0  dn  dc 20u
ilv 0  dl  dc 20u
ip  dp 0   dc 20u
ips dps 0  dc 20u
vsp vdd sp 0
xn  dn dn 0 0 sky130_fd_pr__nfet_01v8     w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl  dl dl 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp  dp dp sp sp sky130_fd_pr__pfet_01v8   w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xps dps dps sp sp sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vr  r 0 1
xr  r 0 0 sky130_fd_pr__res_high_po_0p35 l=35

* Channel noise factor: a copy of each diode (same W, L) whose gate sits on a noiseless source
* set to the diode's VGS at 20 uA, its drain on a noiseless source; its drain-current noise at
* 10 MHz over 4kT gm.
vgn gnn 0 0
vgl gll 0 0
vgp sp gpp 0
vnd nd 0 0.5
vld ld 0 0.5
vpd pd 0 1.3
xnn nd gnn 0 0 sky130_fd_pr__nfet_01v8     w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xll ld gll 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpp pd gpp sp sp sky130_fd_pr__pfet_01v8   w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
hnn onn 0 vnd 1
hll oll 0 vld 1
hpp opp 0 vpd 1
vac ac 0 dc 0 ac 1
rac ac 0 1k
* the absolute temperature as a voltage, for 4kT
btk tk 0 v = temper + 273.15
rtk tk 0 1meg

.control
set num_threads=1
op
let vn = v(dn)
let vl = v(dl)
let vp = v(sp) - v(dp)
let vps = v(sp) - v(dps)
let rsq = 1 / (-i(vr)) / 100
set vn = $&vn
set vl = $&vl
set vp = $&vp
set vps = $&vps
set rsq = $&rsq
alter in dc = 20.2u
alter ilv dc = 20.2u
alter ip dc = 20.2u
alter ips dc = 20.2u
op
let gn = 0.2e-6 / (v(dn) - $vn) / 20e-6
let gl = 0.2e-6 / (v(dl) - $vl) / 20e-6
let gp = 0.2e-6 / ((v(sp) - v(dp)) - $vp) / 20e-6
let gps = 0.2e-6 / ((v(sp) - v(dps)) - $vps) / 20e-6
echo "vgs_nfet_v = $vn"
echo "vgs_lvt_v = $vl"
echo "vsg_pfet_v = $vp"
echo "vsg_pfet_l05_v = $vps"
echo "gmid_nfet = $&gn"
echo "gmid_lvt = $&gl"
echo "gmid_pfet = $&gp"
echo "gmid_pfet_l05 = $&gps"
echo "rsheet_high_po_ohm = $rsq"
alter vgn dc = $vn
alter vgl dc = $vl
alter vgp dc = $vp
op
let kt4 = 4 * 1.380649e-23 * v(tk)
set kt4 = $&kt4
let g1 = @m.xnn.msky130_fd_pr__nfet_01v8[gm]
let g2 = @m.xll.msky130_fd_pr__nfet_01v8_lvt[gm]
let g3 = @m.xpp.msky130_fd_pr__pfet_01v8[gm]
set g1 = $&g1
set g2 = $&g2
set g3 = $&g3
noise v(onn) vac lin 1 10meg 10meg 1
let gam = onoise_spectrum^2 / ($kt4 * $g1)
echo "gamma_nfet = $&gam"
noise v(oll) vac lin 1 10meg 10meg 1
let gam = onoise_spectrum^2 / ($kt4 * $g2)
echo "gamma_lvt = $&gam"
noise v(opp) vac lin 1 10meg 10meg 1
let gam = onoise_spectrum^2 / ($kt4 * $g3)
echo "gamma_pfet = $&gam"
.endc
.end
