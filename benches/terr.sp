ISEMO terr: systematic transfer error of each mirror, 2 to 50 uA, output at 0.85 V
* Each mirror alone, biased by its own isemo_bias as in the cell:
*  - NMOS mirror xmn: IN fed from the bench current iin; OUT1 forced at 0.85 V (ammeter vo1);
*    OUT2 into its next stage, a PMOS mirror xmp2, through ammeter vo2 (that mirror's output
*    is forced at 0.85 V too);
*  - PMOS mirror xmp: IN drained by the bench current iinp (the input finds its own level,
*    about VDD - 0.3 V); OUT forced at 0.85 V (ammeter vpo).
* terr_pct = 100 (Iout - Iin) / Iin at 2, 5, 10, 20, 35, 50 uA for NMOS OUT1, NMOS OUT2 and
* PMOS OUT (18 values); terr20_n_pct (NMOS OUT1) and terr20_p_pct (PMOS OUT) at 20 uA for the
* mismatch rows. reltol 1e-6: 0.5% of 2 uA is 10 nA.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.param vdd=1.8
.option num_threads=1
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd  vdd  0 {vdd}
xbias vdd 0 vbp vbn isemo_bias
* NMOS mirror: input current sourced into IN from VDD by the bench
iin vdd in 20u
xmn vdd 0 vbp vbn in o1 o2 isemo_mirn
vo1 vo 0 0.85
vm1 vo o1 0
vm2 p2in o2 0
xmp2 vdd 0 vbp vbn p2in po2 isemo_mirp
vpo2 po2 0 0.85
* PMOS mirror alone: its input current drained by the bench
iinp pin 0 20u
xmp vdd 0 vbp vbn pin po isemo_mirp
vpo po 0 0.85

.control
set num_threads=1
save i(vm1) i(vm2) i(vpo)
foreach iu 2e-6 5e-6 10e-6 20e-6 35e-6 50e-6
  alter iin dc = $iu
  alter iinp dc = $iu
  op
  let en = 100 * (i(vm1) - $iu) / $iu
  let en2 = 100 * (i(vm2) - $iu) / $iu
  let ep = 100 * (i(vpo) - $iu) / $iu
  echo "terr_pct = $&en"
  echo "terr_pct = $&en2"
  echo "terr_pct = $&ep"
  if $iu = 20e-6
    echo "terr20_n_pct = $&en"
    echo "terr20_p_pct = $&ep"
  end
end
.endc
.end
