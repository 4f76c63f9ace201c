* blk_isemo_mirp: block bench of the PMOS LS-IAFCM (DC error, Rout, phase, noise, step, start-up, idle leak)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo_mirp.spice
.param vdd=1.8
.temp 27
.option num_threads=1 reltol=1e-6 abstol=1e-14 vntol=1e-9

* Copies of the cell, each with its own fixture:
*  xa: DC, .ac, .noise, idle leak. IN sinks v(ctla) uA plus an .ac current; OUT into vouta.
*  xb: step. IN sinks 20 -> 25 uA (1 ns edge); OUT through an ammeter into 2 pF || 10 kOhm to 0.85 V.
*  xc: start-up. VDD ramps 0 -> vdd in 10 us; IN sinks 20 uA through an nfet mirror on a fixed supply.
* Bias fixture (bench only): diode-connected units fed by ideal 5 uA give VBN and VBP.

vdda vdda 0 {vdd}
vddf vddf 0 {vdd}
ibna vddf vbna 5u
xbna vbna vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpa vbpa 0 5u
xbpa vbpa vbpa vddf vddf sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- copy A ---
vctla ctla 0 20
gina ina 0 ctla 0 1u
iina ina 0 dc 0 ac 0
cina ina 0 0.1p
vouta outa 0 0.85 ac 0
xa vdda 0 vbpa vbna ina outa isemo_mirp
* noise probe: v(nouta) = 1 V per A of I(OUT)
hna nouta 0 vouta 1

* --- copy B: step into the bench load ---
vddb vddb 0 {vdd}
vctlb ctlb 0 pwl(0 20 1u 20 1.001u 25)
ginb inb 0 ctlb 0 1u
cinb inb 0 0.1p
vmb outb outbl 0
xcl outbl 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xrl outbl refb 0 sky130_fd_pr__res_high_po_0p35 l=9.5
vrefb refb 0 0.85
xb vddb 0 vbpa vbna inb outb isemo_mirp

* --- copy C: start-up from a 10 us VDD ramp ---
vddc vddc 0 pwl(0 0 10u {vdd})
ibnc vddc vbnc 5u
xbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibpc vbpc 0 5u
xbpc vbpc vbpc vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
iref vddf gref 20u
xsref gref gref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink inc2 gref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmic inc inc2 0
cinc inc 0 0.1p
voutc outc 0 0.85
xc vddc 0 vbpc vbnc inc outc isemo_mirp

.control
set num_threads=1
save all @m.xa.xsu.msky130_fd_pr__nfet_01v8[id] @m.xa.xm5c01.msky130_fd_pr__nfet_01v8[vdsat]

* ---- operating point at 20 uA, OUT 0.85 V ----
op
* aux = supply current less the IN current (through M1) and the OUT current (through M2)
let aux = -i(vdda) - v(ctla)*1e-6 - i(vouta)
let aux_ua = aux*1e6
print aux_ua
let vsd1 = v(vdda) - v(ina)
print vsd1 v(xa.g1) v(xa.n1) v(xa.x) v(xa.gk) v(xa.k) v(xa.a) v(xa.e) v(xa.b)
let dx_mv = 1000*(v(xa.x) - v(ina))
print dx_mv
* start-up pull-down current while running (DR-3: < 1 nA at ff_hot); K - X (-VSG3)
let su_leak_na = @m.xa.xsu.msky130_fd_pr__nfet_01v8[id]*1e9
let k_minus_x = v(xa.k) - v(xa.x)
print su_leak_na k_minus_x

* ---- DC transfer error 2..50 uA, OUT 0.85 V ----
dc vctla 2 50 1
let terr = 100*(i(vouta)/(v(ctla)*1e-6) - 1)
meas dc terr_2u find terr at=2
meas dc terr_5u find terr at=5
meas dc terr_10u find terr at=10
meas dc terr_20u find terr at=20
meas dc terr_50u find terr at=50
meas dc terr_max max terr
meas dc terr_min min terr
let kmar = v(xa.k)
meas dc k_50u find kmar at=50
let vdsc = @m.xa.xm5c01.msky130_fd_pr__nfet_01v8[vdsat]
meas dc vdsat5c_50u find vdsc at=50
let vsd1s = v(vdda) - v(ina)
meas dc vsd1_2u find vsd1s at=2
meas dc vsd1_50u find vsd1s at=50

* ---- output resistance at 20 uA, OUT 0.5 / 0.85 / 1.2 V ----
alter @vouta[acmag]=1
alter @vouta[dc]=0.5
ac dec 2 100 1k
let rout = 1e-6/abs(i(vouta))
meas ac rout_0p5_mohm find rout at=100
alter @vouta[dc]=0.85
ac dec 2 100 1k
let rout = 1e-6/abs(i(vouta))
meas ac rout_0p85_mohm find rout at=100
alter @vouta[dc]=1.2
ac dec 2 100 1k
let rout = 1e-6/abs(i(vouta))
meas ac rout_1p2_mohm find rout at=100
alter @vouta[dc]=0.85
alter @vouta[acmag]=0

* ---- current gain IN -> OUT (0.1 pF on IN, OUT into 0.85 V) ----
alter @iina[acmag]=1
ac dec 20 1k 1g
let gdb = db(i(vouta))
let gph = 180/pi*cph(i(vouta))
meas ac gain_1m_db find gdb at=1e6
meas ac phase_10m_deg find gph at=10e6
meas ac f3db_hz when gdb=-3

* ---- output noise current density at 20 uA ----
noise v(nouta) iina dec 10 1k 100meg
setplot previous
* dec 10 from 1 kHz: index 10 is 10 kHz, index 30 is 1 MHz (A/rtHz: the probe is 1 V per A)
let in_10k_pa = onoise_spectrum[10]*1e12
let in_1m_pa = onoise_spectrum[30]*1e12
print frequency[10] frequency[30] in_10k_pa in_1m_pa
alter @iina[acmag]=0

* ---- idle: IN = 0 ----
alter @vctla[dc]=0
op
let leak_na = i(vouta)*1e9
print leak_na
alter @vctla[dc]=20

* ---- step response 20 -> 25 uA into 2 pF || 10 kOhm ----
tran 0.2n 3u 0 0.5n
meas tran iob_0 avg i(vmb) from=0.8u to=0.99u
meas tran iob_max max i(vmb) from=1u to=3u
meas tran iob_end avg i(vmb) from=2.8u to=3u
let ovs = 100*(iob_max - iob_end)/(iob_end - iob_0)
print ovs

* ---- start-up from the 10 us VDD ramp ----
tran 5n 30u 0 20n
let rerr = abs(i(voutc) - i(vmic))/(abs(i(vmic)) + 1e-9)
meas tran t_ok when rerr=0.02 cross=last
* time after the ramp's end at which I(OUT) last enters 2% of I(IN); negative: up before the end
let tup_us = (t_ok - 10u)*1e6
print tup_us
meas tran io_end avg i(voutc) from=29u to=30u
meas tran ii_end avg i(vmic) from=29u to=30u
.endc
.end
