ISEMO block bench: isemo_vi alone (op, Gm and phase, input capacitance, noise, THD)
* ==================================================================================================
* blk_isemo_vi.sp: isemo_vi alone: op, Gm and phase, input capacitance, noise, THD
* ==================================================================================================
* INP and INN are driven through 100 Ohm res_high_po from a differential source at 0.85 V common
* mode (ideal balun: noiseless E sources). DA and DB source into 0.3 V sources (ammeters standing
* for the NMOS mirror inputs) with 0.1 pF each. VBN and VBP come from diode-connected units fed
* by ideal 5 uA sources on their own supply (bench fixture only), so VDD carries the cell alone.
* Gm = d(I(DA) - I(DB))/d(VINP - VINN), the pair and its HD3 copy together. Excess phase =
* -arg Gm(10 MHz), lag positive. vi_copy_ua is the copy's current a side, vi_copy_vsd its
* tail's VSD.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo_vi.spice
.param vdd=1.8
.temp 27
.option num_threads=1
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}

* bias fixture: one unit each, fed 5 uA. For the chip's constant-gm current use instead
* `xbias vddf 0 vbp vbn isemo_bias` with `.include ../cells/isemo_bias.spice`.
ibn 0 vbn 5u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 5u
xbp vbp vbp vddf vddf sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differential source: 150 mV peak differential at 1 MHz (300 mVpp, each input +-75 mV)
vcm cm 0 0.85
vdif d 0 dc 0 ac 1 sin(0 0.15 1meg)
ep sp cm d 0 0.5
en sn cm d 0 -0.5
* 100 Ohm res_high_po_5p73 (l = 0.5 um, 101 Ohm at tt) in each input; vip reads the INP current
xrp sp inpr 0 sky130_fd_pr__res_high_po_5p73 l=0.5
vip inpr inp 0
xrn sn inn 0 sky130_fd_pr__res_high_po_5p73 l=0.5

xdut vdd 0 inp inn vbp vbn da db isemo_vi

* mirror-input stand-ins: 0.3 V with 0.1 pF; i(vda) is the current the cell sources out of DA.
* With an ideal source the 0.1 pF carries no current: it matters once a real mirror input is here.
cda da 0 0.1p
cdb db 0 0.1p
vda da 0 0.3
vdb db 0 0.3
* noiseless 1 Ohm transresistances for the .noise output
hda nda 0 vda 1
hdb ndb 0 vdb 1

.control
set num_threads=1
* ---- operating point ----
op
let idd_ua = -i(vdd)*1e6
let ida_ua = i(vda)*1e6
let idb_ua = i(vdb)*1e6
let tail_vsd = v(vdd) - v(xdut.sc)
let gate_p = v(xdut.gp)
let gm1_us = @m.xdut.xm1.msky130_fd_pr__pfet_01v8[gm]*1e6
let gmf_us = @m.xdut.xmfp.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let vdsat_tail = @m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
* R_deg from its own DC drops (each half carries its side's current): includes the TC
let id_m1 = @m.xdut.xm1.msky130_fd_pr__pfet_01v8[id]
let id_m2 = @m.xdut.xm2.msky130_fd_pr__pfet_01v8[id]
let rdeg_k = ((v(xdut.sc) - v(xdut.sp))/id_m1 + (v(xdut.sc) - v(xdut.sn))/id_m2)*1e-3
let loop_gain = gm1_us*rdeg_k*1e-3/2
let copy_ua = @m.xdut.xma1.msky130_fd_pr__pfet_01v8[id]*1e6
let copy_vsd = v(vdd) - v(xdut.sq)
echo "vi_idd_ua = $&idd_ua"
echo "vi_ida_ua = $&ida_ua"
echo "vi_idb_ua = $&idb_ua"
echo "vi_tail_vsd = $&tail_vsd"
echo "vi_tail_vdsat = $&vdsat_tail"
echo "vi_gate_dc = $&gate_p"
echo "vi_gm1_us = $&gm1_us"
echo "vi_gm_follower_us = $&gmf_us"
echo "vi_rdeg_kohm = $&rdeg_k"
echo "vi_loop_gain = $&loop_gain"
echo "vi_copy_ua = $&copy_ua"
echo "vi_copy_vsd = $&copy_vsd"

* ---- small signal: Gm, phase, input capacitance ----
ac dec 50 10k 1g
let g = i(vda) - i(vdb)
let gmag = mag(g)
let gph = 180/pi*cph(g)
let yin = i(vip)/v(inp)
let cin = imag(yin)/(2*pi*frequency)
meas ac gm_1m find gmag at=1e6
meas ac ph_10m find gph at=1e7
meas ac cin_1m find cin at=1e6
let gm_us = gm_1m*1e6
let excess_phase_deg = -ph_10m
let cin_ff = cin_1m*1e15
echo "vi_gm_us = $&gm_us"
echo "vi_excess_phase_deg = $&excess_phase_deg"
echo "vi_cin_inp_ff = $&cin_ff"

* ---- input-referred noise, differential, 1 kHz to 30 MHz ----
* dec 20 from 1 kHz ends at 28.2 MHz (point 89); the last 1.8 MHz is added at that point's
* (white) density. Split: white floor Sw read at 3.16 MHz (point 70) over the whole band;
* flicker from a 1/f fit through the 1 kHz point, (S(1k)^2 - Sw^2)*1 kHz*ln(30 MHz/1 kHz).
noise v(nda, ndb) vdif dec 20 1k 30meg
setplot noise1
let wn3 = inoise_spectrum[70]
let s1k = inoise_spectrum[0]
let fw = frequency[70]
let wlast = inoise_spectrum[89]
let flast = frequency[89]
setplot noise2
let vn2 = inoise_total^2 + (noise1.wlast^2)*(30e6 - noise1.flast)
let vn_uv = sqrt(vn2)*1e6
let white_uv = noise1.wn3*sqrt(30e6 - 1e3)*1e6
let flicker_uv = sqrt((noise1.s1k^2 - noise1.wn3^2)*1e3*ln(30e6/1e3))*1e6
let s1k_nv = noise1.s1k*1e9
let wn_nv = noise1.wn3*1e9
echo "vi_vn_white_at_hz = $&noise1.fw"
echo "vi_vn_uv = $&vn_uv"
echo "vi_vn_white_nv_rthz = $&wn_nv"
echo "vi_vn_white_uv = $&white_uv"
echo "vi_vn_flicker_uv = $&flicker_uv"
echo "vi_vn_1khz_nv_rthz = $&s1k_nv"

save vda#branch vdb#branch vdd xdut.sc xdut.gp
* ---- THD: 300 mVpp differential, 1 MHz; 2 us to settle, then 4 periods on a uniform grid ----
tran 0.25n 5.99975u 2u 0.25n
let tail_min = vecmin(v(vdd) - v(xdut.sc))
let gate_min = vecmin(v(xdut.gp))
echo "vi_tail_vsd_min = $&tail_min"
echo "vi_follower_vds_min = $&gate_min"
linearize i(vda) i(vdb)
let idf = i(vda) - i(vdb)
let h = vector(10)*0
foreach k 1 2 3 4 5 6 7 8 9
  let ck = mean(idf*cos(2*pi*$k*1e6*time))
  let sk = mean(idf*sin(2*pi*$k*1e6*time))
  let h[$k] = 2*sqrt(ck^2 + sk^2)
end
let hd2 = 20*log10(h[2]/h[1])
let hd3 = 20*log10(h[3]/h[1])
let hd5 = 20*log10(h[5]/h[1])
let thd = 10*log10((h[2]^2 + h[3]^2 + h[4]^2 + h[5]^2 + h[6]^2 + h[7]^2 + h[8]^2 + h[9]^2)/h[1]^2)
let gm_tran_us = h[1]/0.15*1e6
echo "vi_gm_tran_us = $&gm_tran_us"
echo "vi_hd2_db = $&hd2"
echo "vi_hd3_db = $&hd3"
echo "vi_hd5_db = $&hd5"
echo "vi_thd_db = $&thd"
wrdata vi_tran.dat idf
.endc
.end
