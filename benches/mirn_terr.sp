ISEMO mirn_terr: transfer error of the NMOS mirror alone, 2, 20 and 50 uA, outputs at 0.85 V
* The drawn isemo_mirn (extracted netlist under signoff/isemo_mirn.toml), biased by its own
* isemo_bias as in the cell. IN is fed from VDD by the bench current iin; OUT1 and OUT2 are both
* held at 0.85 V by ammeters (OUT2 normally drives the PMOS mirror's input near VDD - 0.3 V; here
* it sees the same 0.85 V as OUT1, so the row judges both cascode outputs alike).
* terr_pct = 100 (Iout - Iin) / Iin for OUT1 and OUT2 at 2, 20 and 50 uA (6 values).
* reltol 1e-6: 0.5% of 2 uA is 10 nA.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo_bias.spice
.include ../cells/isemo_mirn.spice
.param vdd=1.8
.option num_threads=1
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd  vdd  0 {vdd}
xbias vdd 0 vbp vbn isemo_bias
iin vdd in 20u
xmn vdd 0 vbp vbn in o1 o2 isemo_mirn
vo vo 0 0.85
vm1 vo o1 0
vm2 vo o2 0

.control
set num_threads=1
save i(vm1) i(vm2)
foreach iu 2e-6 20e-6 50e-6
  alter iin dc = $iu
  op
  let e1 = 100 * (i(vm1) - $iu) / $iu
  let e2 = 100 * (i(vm2) - $iu) / $iu
  echo "terr_pct = $&e1"
  echo "terr_pct = $&e2"
end
.endc
.end
