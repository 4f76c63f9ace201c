ISEMO gm: Gm at 1 MHz and excess phase at 10 MHz, whole cell in its load
* ==================================================================================================
* gm.sp: Gm at 1 MHz, excess phase at 10 MHz and |Gm| flatness, whole cell in its load
* ==================================================================================================
* Normal mode. INP and INN at 0.85 V common mode through 100 Ohm res_high_po, driven
* differentially (+-0.5 V ac); each output into isemo_load (2 pF, the next isemo_vi, 10 kOhm to
* 0.85 V), read by ammeters outside the IP. gm_us = |I(OUTP)| and |I(OUTN)| per volt of
* differential input, in uS at 1 MHz; phase_deg = the excess phase -arg(Gm) at 10 MHz of each
* output (lag positive). vsd_tail_mv prints the V-I tail's source-drain voltage in mV at the
* operating point (DR-1).
* Flatness: |Gm| of each output from 1 to 100 MHz (100 points a decade) into gm_ac.dat, in uS.
* gm_flat = the largest |Gm(f)| / |Gm(1 MHz)| over that sweep's points, OUTP then OUTN (row
* gm_flat). The post command of signoff/isemo.toml (isemo.measure flatness) also prints
* gm_ratio_10m, _20m, _30m = |Gm(f)| / |Gm(1 MHz)| and the peak up to 100 MHz, gm_peak_us at
* gm_peak_mhz, for OUTP then OUTN (no row).
* Bode plot (docs/plots/gm.png, isemo/plots.py): |Gm| in uS and the excess phase in degrees (lag
* positive) of each output from 100 kHz to 100 MHz, 20 points a decade, into gm_bode.dat.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.85
vsp sp 0 dc 0.85 ac 0.5
vsn sn 0 dc 0.85 ac 0.5 180
xsrc sp sn inp inn 0 isemo_src
* normal mode: TM low (its inverter's input high), RST_N high (input low)
vtmi tmi 0 {vdd}
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
* tester pins idle: 100 MOhm tester termination, pads at 0.85 V
rita ita 0 100meg
ritb itb 0 100meg
vpadp padp 0 0.85
vpadn padn 0 0.85
vap outp lp 0
van outn ln 0
xload lp ln vref vddl 0 isemo_load

.control
set num_threads=1
save i(vap) i(van) v(vdd) v(xdut.xvi.sc)
op
let vsdt = 1000 * (v(vdd) - v(xdut.xvi.sc))
echo "vsd_tail_mv = $&vsdt"
ac lin 1 1meg 1meg
let gp = mag(i(vap)) * 1e6
let gn = mag(i(van)) * 1e6
let pp = real(i(vap))
let pn = real(i(van))
echo "gm_us = $&gp"
echo "gm_us = $&gn"
echo "gm_sign_p = $&pp"
echo "gm_sign_n = $&pn"
ac lin 1 10meg 10meg
let php = -180 / pi * cph(i(vap))
let phn = -180 / pi * cph(-i(van))
echo "phase_deg = $&php"
echo "phase_deg = $&phn"
ac dec 100 1meg 100meg
let gmp = mag(i(vap)) * 1e6
let gmn = mag(i(van)) * 1e6
wrdata gm_ac.dat gmp gmn
* the sweep's first point is 1 MHz
let flp = vecmax(gmp) / gmp[0]
let fln = vecmax(gmn) / gmn[0]
echo "gm_flat = $&flp"
echo "gm_flat = $&fln"
ac dec 20 100k 100meg
let bmp = mag(i(vap)) * 1e6
let bpp = -180 / pi * cph(i(vap))
let bmn = mag(i(van)) * 1e6
let bpn = -180 / pi * cph(-i(van))
wrdata gm_bode.dat bmp bpp bmn bpn
.endc
.end
