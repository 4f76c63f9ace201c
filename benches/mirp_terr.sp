ISEMO mirp_terr: transfer error of the PMOS mirror alone, 2, 20 and 50 uA, output at 0.85 V
* The drawn isemo_mirp (extracted netlist under signoff/isemo_mirp.toml), biased by its own
* isemo_bias as in the cell. IN is drained by the bench current iin (the input finds its own
* level, about VDD - 0.3 V, as when the NMOS mirror's OUT2 sinks it); OUT is held at 0.85 V by
* the ammeter vm.
* terr_pct = 100 (Iout - Iin) / Iin at 2, 20 and 50 uA (3 values). reltol 1e-6: 0.5% of 2 uA
* is 10 nA.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo_bias.spice
.include ../cells/isemo_mirp.spice
.param vdd=1.8
.option num_threads=1
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd  vdd  0 {vdd}
xbias vdd 0 vbp vbn isemo_bias
iin in 0 20u
xmp vdd 0 vbp vbn in po isemo_mirp
vo vo 0 0.85
vm po vo 0

.control
set num_threads=1
save i(vm)
foreach iu 2e-6 20e-6 50e-6
  alter iin dc = $iu
  op
  let e = 100 * (i(vm) - $iu) / $iu
  echo "terr_pct = $&e"
end
.endc
.end
