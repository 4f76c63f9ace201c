isemo_mirn block bench: transfer error, Rout, aux current, phase, step, noise, start-up, idle leak
* IN is fed by a bench current source from VDD with a 0.15 V compliance below VDD (like the V-I
* pair's drain, it gives no current above VDD), set by the control voltage ictl (1 V = 1 A) and
* read by the ammeter vamin; 0.1 pF on IN stands for the pair's drain. OUT1 goes through the
* ammeter vfo1 and rld to vld: rld = 1 mOhm forces OUT1 (0.85 V; 0.5/1.2 V for Rout), rld =
* 10 kOhm with cld = 2 pF is the filter load of the step test (vld 1.05 V so that OUT1 sits at
* 0.85 V at 20 uA). OUT2 is held at 1.5 V (the PMOS mirror's input, about VDD - 0.3 V). VBN and
* VBP come from diode-connected units fed 5 uA (fixture; the 5 uA follow VDD in the ramp).
* Corners by hand: change the .lib corner, .param vdd and .temp (ss 1.71 V 0 C, ff 1.89 V 85 C).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo_mirn.spice
.param vdd=1.8
.temp 27
.option num_threads=1
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

vdd vdd 0 dc {vdd}
vcell vdd vddc 0
* bias fixture: 5 uA into a diode unit each, with compliance near the rails
bibn vdd vbn i=5u*(0.5+0.5*tanh((v(vdd)-v(vbn)-0.15)/0.03))
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
bibp vbp 0 i=5u*(0.5+0.5*tanh((v(vbp)-0.15)/0.03))
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input
vctl ictl 0 dc 20u
bin vdd inb i=v(ictl)*(0.5+0.5*tanh((v(vdd)-v(in)-0.15)/0.03))
vamin inb in 0
iac 0 in dc 0 ac 0
istp 0 in dc 0
cin in 0 0.1p
* outputs
vfo1 o1 o1m 0
rld o1m o1l 1m
vld o1l 0 dc 0.85 ac 0
cld o1m 0 2p
co1 o1 0 0.1p
vfo2 o2 0 dc 1.5
hn nout 0 vfo1 1
xdut vddc 0 vbp vbn in o1 o2 isemo_mirn

.control
set num_threads=1

* ---- DC: transfer error of both outputs, 2..50 uA, OUT1 at 0.85 V, OUT2 at 1.5 V ----------
let emax1 = 0
let emax2 = 0
foreach cur 2e-6 5e-6 10e-6 20e-6 35e-6 50e-6
  alter vctl dc = $cur
  op
  set vddstr = "$&v(vdd)"
  let iin = i(vamin)
  let e1 = 100*(-i(vfo1)-iin)/iin
  let e2 = 100*(-i(vfo2)-iin)/iin
  let ua = iin*1e6
  echo "terr1_pct = $&e1   (OUT1 at 0.85 V, IN $&ua uA)"
  echo "terr2_pct = $&e2   (OUT2 at 1.5 V, IN $&ua uA)"
  if abs(e1) > abs(emax1)
    let emax1 = e1
  end
  if abs(e2) > abs(emax2)
    let emax2 = e2
  end
  if $cur = 2e-6 or $cur = 20e-6 or $cur = 50e-6
    let m1 = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let m2 = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let m3 = @m.xdut.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let tm = v(vdd) - v(xdut.t1)
    let pt = @m.xdut.xpt1.msky130_fd_pr__pfet_01v8[vdsat] - @m.xdut.xpt1.msky130_fd_pr__pfet_01v8[vds]
    let dx = 1000*(v(xdut.x) - v(xdut.d1))
    echo "m1_vds_minus_vdsat_v = $&m1   (IN $&ua uA)"
    echo "m2_vds_minus_vdsat_v = $&m2   (IN $&ua uA)"
    echo "m3_vds_minus_vdsat_v = $&m3   (IN $&ua uA)"
    echo "t1_margin_to_vdd_v = $&tm   (IN $&ua uA)"
    echo "t1_tracking_pfet_vsd_minus_vdsat_v = $&pt   (IN $&ua uA)"
    echo "x_minus_d1_mv = $&dx   (IN $&ua uA)"
    echo "dc_nodes: in $&v(in) d1 $&v(xdut.d1) g1 $&v(xdut.g1) x $&v(xdut.x) x2 $&v(xdut.x2) k $&v(xdut.k) bb $&v(xdut.bb) t1 $&v(xdut.t1) t2 $&v(xdut.t2) su $&v(xdut.su)"
  end
  if $cur = 20e-6
    let iaux = i(vcell)*1e6
    echo "aux_current_ua = $&iaux   (cell VDD pin at IN 20 uA)"
  end
end
echo "terr1_worst_pct = $&emax1"
echo "terr2_worst_pct = $&emax2"

* ---- Rout at OUT1, 20 uA, .ac at 10 Hz ------------------------------------------------------
alter vctl dc = 20e-6
alter vld ac = 1
foreach vo 0.5 0.85 1.2
  alter vld dc = $vo
  ac lin 1 10 10
  let ro = 1/abs(i(vfo1))/1e6
  echo "rout1_mohm = $&ro   (OUT1 at $vo V, IN 20 uA)"
  destroy
end
alter vld dc = 0.85
alter vld ac = 0

* ---- current gain IN -> OUT1 at 20 uA: phase at 10 MHz (0.1 pF on IN, OUT1 forced) ---------
alter iac ac = 1
ac dec 20 1e5 1e9
let g = -i(vfo1)
let ph = 180/pi*cph(g)
let gm = mag(g)
meas ac ph10m find ph at=10e6
meas ac f3db when gm=0.7071 fall=1
meas ac gpk max gm
let phlag = -ph10m
let f3 = f3db/1e6
echo "phase_lag_10mhz_deg = $&phlag"
echo "gain_peak = $&gpk"
echo "bandwidth_mhz = $&f3"
destroy

* ---- noise of the OUT1 current (into 0.85 V) at 20 uA ----------------------------------------
noise v(nout) iac dec 10 1e3 1e8
* the noise analysis leaves the integrated plot current; the spectra are the plot before it
setplot previous
* dec 10 from 1 kHz: index 10 is 10 kHz, 30 is 1 MHz, 40 is 10 MHz
let fa = frequency[10]
let fb = frequency[30]
let fc = frequency[40]
let a10k = onoise_spectrum[10]*1e12
let a1m = onoise_spectrum[30]*1e12
let a10m = onoise_spectrum[40]*1e12
echo "noise_freq_check_hz = $&fa $&fb $&fc"
echo "noise_out1_10khz_pa_rthz = $&a10k"
echo "noise_out1_1mhz_pa_rthz = $&a1m"
echo "noise_out1_10mhz_pa_rthz = $&a10m"
setplot next
let tot = onoise_total*1e9
echo "noise_out1_1k_100meg_na_rms = $&tot"
setplot const
alter iac ac = 0

* ---- step 20 -> 25 -> 20 uA (1 ns edges), OUT1 into 2 pF + 10 kOhm; 0.1 ns steps resolve the peak -
* the transients keep only what their measures read
save i(vfo1) i(vfo2) i(vamin) v(xdut.k) v(xdut.x) v(xdut.g1) v(xdut.d1) v(xdut.su)
option reltol=1e-4
alter rld = 10k
alter vld dc = 1.05
alter istp pulse = [ 0 5e-6 0.3e-6 1e-9 1e-9 0.7e-6 20e-6 ]
tran 0.1n 1.6u 0 0.1n
let io = -i(vfo1)
meas tran i0 find io at=0.29e-6
meas tran ihi max io from=0.3e-6 to=1.0e-6
meas tran i1 find io at=0.99e-6
meas tran ilo min io from=1.0e-6 to=1.6e-6
meas tran i2 find io at=1.59e-6
let osu = 100*(ihi-i1)/(i1-i0)
let osd = 100*(i2-ilo)/(i1-i2)
echo "overshoot_up_pct = $&osu"
echo "overshoot_down_pct = $&osd"
destroy
alter istp pulse = [ 0 0 1 1e-9 1e-9 1 2 ]
alter rld = 1m
alter vld dc = 0.85

* ---- start-up: VDD 0 -> vdd in 10 us (from 1 us), IN fed 20 uA -------------------------------
alter vdd pwl = [ 0 0 1e-6 0 11e-6 $vddstr ]
alter vctl dc = 20e-6
tran 10n 31u
let er = abs(-i(vfo1)-i(vamin))/20e-6
meas tran tlast when er=0.02 cross=last
meas tran kend find v(xdut.k) at=30e-6
meas tran ioend find er at=30e-6
let tst = (tlast - 11e-6)*1e6
echo "startup_settle_after_ramp_us = $&tst   (I(OUT1) within 2% of I(IN))"
echo "startup_k_end_v = $&kend"
echo "startup_err_end = $&ioend"
destroy

* ---- idle side: IN = 0, VDD ramp, then hold 2 ms; leak of OUT1 and OUT2 ----------------------
alter vctl dc = 0
tran 1u 2m
meas tran l1 find i(vfo1) at=2e-3
meas tran l2 find i(vfo2) at=2e-3
meas tran lk find v(xdut.k) at=2e-3
meas tran lx find v(xdut.x) at=2e-3
meas tran lg find v(xdut.g1) at=2e-3
let l1n = -l1*1e9
let l2n = -l2*1e9
echo "idle_out1_leak_na = $&l1n   (IN = 0, OUT1 0.85 V, tran 2 ms)"
echo "idle_out2_leak_na = $&l2n   (IN = 0, OUT2 1.5 V, tran 2 ms)"
echo "idle_nodes: k $&lk x $&lx g1 $&lg"
destroy
op
let l1o = -i(vfo1)*1e9
let l2o = -i(vfo2)*1e9
echo "idle_out1_leak_op_na = $&l1o"
echo "idle_out2_leak_op_na = $&l2o"
echo "idle_op_nodes: k $&v(xdut.k) x $&v(xdut.x) g1 $&v(xdut.g1) d1 $&v(xdut.d1) su $&v(xdut.su)"
.endc
.end
