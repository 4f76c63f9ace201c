ISEMO noise: input-referred noise, 1 kHz to 30 MHz, from .noise
* ==================================================================================================
* noise.sp: input-referred noise over 1 kHz-30 MHz, and each block's share of it
* ==================================================================================================
* Normal mode; the outputs go into noiseless 0.85 V sources (vop, von) and the differential
* output current I(vop) - I(von) is turned into a voltage by noiseless CCVS (1 kOhm each).
* The input is one source vid in series with INP's 100 Ohm series resistor, so the gain that .noise uses
* to refer the output to the input is this same bench's 2 Gm x 1 kOhm.
* vn_uv: input-referred rms over 1 kHz-30 MHz. ngspice's dec 20 sweep ends on its last grid
* point, 28.2 MHz, so the stretch to 30 MHz is added at that point's density. Also printed: the
* density at 1 kHz and 13 MHz, and the white estimate (13 MHz density over the band), whose
* difference from vn_uv is flicker.
* vn_gm1m_uv: the same run's output noise over 1 kHz-30 MHz (the same stretch to 30 MHz)
* referred by the gain at 1 MHz alone (2 Gm(1 MHz) x 1 kOhm, from .ac), where vn_uv divides
* each frequency by its own gain, which peaks (|Gm| 1.5x at 30 MHz, gm bench). gain_1m is that
* gain in V/V.
* Split: the noise analysis keeps each device's output density (summary every point), written to
* noise1.raw; the post command (isemo.measure noise-split) integrates each over 1 kHz-30 MHz as
* vn_uv is integrated and prints noise_pct_BLOCK, each block's share of the output noise power in
* percent: mirn and mirp (both mirrors of each type), the V-I's pair, R_deg, followers (with
* their sinks) and tail, bias, switches, the source's 100 Ohm series resistors, other; and, where the
* mirror's devices carry their schematic names, noise_pct_mirn_m1 and noise_pct_mirp_m1 (M1 of
* both mirrors of that type). No row judges these.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1

vdd  vdd  0 {vdd}
vcm cm 0 0.85
vid sp cm dc 0 ac 1
xsrc sp cm inp inn 0 isemo_src
vtmi tmi 0 {vdd}
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
rita ita 0 100meg
ritb itb 0 100meg
vpadp padp 0 0.85
vpadn padn 0 0.85
vop outp 0 0.85
von outn 0 0.85
hp np 0 vop 1k
hn nn 0 von 1k

.control
set num_threads=1
ac lin 1 1meg 1meg
let g1m = mag(v(np) - v(nn))
set g1m = $&g1m
noise v(np, nn) vid dec 20 1k 30meg 1
setplot noise1
set filetype=ascii
write noise1.raw
let d1k = inoise_spectrum[0] * 1e9
let last = length(inoise_spectrum) - 1
let olast = onoise_spectrum[last]
let otail2 = olast * olast * (30e6 - frequency[last])
set otail2 = $&otail2
let d10m = inoise_spectrum[last - 7] * 1e9
let white = d10m * sqrt(30e6 - 1e3) * 1e-3
let dlast = inoise_spectrum[last]
let tail2 = dlast * dlast * (30e6 - frequency[last])
set tail2 = $&tail2
set d1k = $&d1k
set d10m = $&d10m
set white = $&white
setplot noise2
let vn = sqrt(inoise_total * inoise_total + $tail2) * 1e6
echo "vn_uv = $&vn"
let vn1m = sqrt(onoise_total * onoise_total + $otail2) / $g1m * 1e6
echo "vn_gm1m_uv = $&vn1m"
echo "gain_1m = $g1m"
echo "vn_white_uv = $white"
echo "dens_1k_nv = $d1k"
echo "dens_13m_nv = $d10m"
.endc
.end
