ISEMO block bench: isemo_bias alone (operating point, start-up leak, start-up after VDD ramps)
* The bias drives a load standing for the whole cell: 40 VBN units and 40 VBP units (gates only,
* m= copies: a load, no matching) plus 60 fF of wire on each line. One separate nfet unit at VBN
* and one pfet unit at VBP, each with its drain at 0.85 V through an ammeter, read the output
* current. The load units have their own supply (VDDL, equal to VDD and ramped with it), so that
* VDD carries the bias cell alone.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo_bias.spice
.param vdd=1.8
.temp 27
.option num_threads=1
.param tr=10u

vdd vdd 0 dc {vdd} pwl(0 0 {tr} {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 {tr} {vdd})
xdut vdd 0 vbp vbn isemo_bias

* read-out units: drains at 0.85 V
xun dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdn 085 dn 0
xup dp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdp dp 085 0
v085 085 0 0.85
* the rest of the cell's units (gate load) and wire
xln dln vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40
vdln dln 0 0.5
xlp dlp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=40
vdlp dlp 0 1.3
cwn vbn 0 60f
cwp vbp 0 60f

* The operating point is started from the dead state (VBN = 0, VBP = PG = VDD): it must land on
* the running state (unit currents of 4-6.4 uA), as it does only if the start-up leaves the core
* no DC solution at low current.
.nodeset v(vbn)=0 v(vbp)={vdd} v(xdut.pg)={vdd} v(xdut.st)=0

* DC solutions, loop broken: a second copy (own supply, so VDD still carries xdut alone) with VBN
* forced by vf. i(vf) is the net current the cell returns into VBN at each forced VBN; its zeros
* are every DC solution the cell has. A working start-up leaves one zero (the running point)
* and a clearly positive current below it.
vdd2 vdd2 0 {vdd}
xlb vdd2 0 vbp2 vbn2 isemo_bias
vf vbn2 0 0

.control
set num_threads=1

* ---- operating point (sources at their dc value, vdd; from the .nodeset above) ----
op
let in_ua = i(vdn)*1e6
let ip_ua = i(vdp)*1e6
let idd_ua = -i(vdd)*1e6
let ib_ua = abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8[id])*1e6
let gma_us = @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[gm]*1e6
* Rb from its DC drop and the MPB current (= MNB's): includes the resistor's TC
let rb_k = (v(vdd) - v(xdut.nr))/abs(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8[id])*1e-3
let gmrb = gma_us*rb_k*1e-3
let leak_na = abs(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[id])*1e9
let isense_na = abs(@m.xdut.xms3.msky130_fd_pr__pfet_01v8[id])*1e9
let st_mv = v(xdut.st)*1e3
let vbp_vdd = v(vdd) - v(vbp)
echo "bias_vbn = $&v(vbn)"
echo "bias_vbp = $&v(vbp)"
echo "bias_vdd_minus_vbp = $&vbp_vdd"
echo "bias_in_unit_ua = $&in_ua"
echo "bias_ip_unit_ua = $&ip_ua"
echo "bias_core_ua = $&ib_ua"
echo "bias_idd_ua = $&idd_ua"
echo "bias_gm_mpa_us = $&gma_us"
echo "bias_rb_kohm = $&rb_k"
echo "bias_gm_rb = $&gmrb"
echo "bias_startup_leak_na = $&leak_na"
echo "bias_startup_pullup_na = $&isense_na"
echo "bias_startup_st_mv = $&st_mv"
set infin = $&in_ua
set ipfin = $&ip_ua

* ---- DC solutions: sweep the forced VBN ----
dc vf 0 1.0 2m
let exc = i(vf)
meas dc vbn_first when exc=0 cross=1
meas dc vbn_last when exc=0 cross=LAST
let vlim = vbn_last - 0.03
meas dc exc_min min exc from=0 to=$&vlim
let exc_na = exc_min*1e9
echo "bias_dc_first_zero_v = $&vbn_first"
echo "bias_dc_last_zero_v = $&vbn_last"
echo "bias_dc_min_return_na = $&exc_na"

* ---- start-up: ramp of 10 us, then 30 us; then ramp of 1 ms, then 30 us ----
* settle = last time the unit current is outside +-2% of its final (dc) value, minus ramp end
* (0 when it is inside before the ramp ends); ringing = overshoot of the unit current above its
* final value after the ramp's end.
save vdn#branch vdp#branch vbn vbp xdut.st
foreach tr 10e-6 1e-3
  alterparam tr=$tr
  reset
  let tendv = $tr + 30e-6
  set tend = $&tendv
  tran 10n $tend 0 20n
  let en = abs(i(vdn)*1e6/$infin - 1)
  let ep = abs(i(vdp)*1e6/$ipfin - 1)
  meas tran tn when en=0.02 cross=LAST
  meas tran tp when ep=0.02 cross=LAST
  meas tran nmax max i(vdn) from=$tr to=$tend
  meas tran pmax max i(vdp) from=$tr to=$tend
  let dn = tn - $tr
  let dp = tp - $tr
  let sn = (dn + abs(dn))/2*1e6
  let sp = (dp + abs(dp))/2*1e6
  let on = nmax*1e6/$infin - 1
  let op = pmax*1e6/$ipfin - 1
  let ringn = (on + abs(on))/2*100
  let ringp = (op + abs(op))/2*100
  let trus = $tr*1e6
  echo "startup_ramp_us = $&trus"
  echo "startup_settle_n_us = $&sn"
  echo "startup_settle_p_us = $&sp"
  echo "startup_ring_n_pct = $&ringn"
  echo "startup_ring_p_pct = $&ringp"
end
.endc
.end
