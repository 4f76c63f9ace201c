ISEMO startup: bias and mirror start-up after a supply ramp
* ==================================================================================================
* startup.sp: start-up after a supply ramp (10 us, 1 ms and 1 us), judged against the working op
* ==================================================================================================
* Normal mode, inputs at 0.85 V, outputs into isemo_load. First the working operating point of
* this netlist at this corner (.op, supplies flat at VDD, .nodeset on every mirror's loop nodes at
* running values, so that Newton starts on the working side): idd_op_ua, the output currents
* op_outp_ua and op_outn_ua, and every mirror's K and K2 (k_*_v, k2_*_v: about 1 V NMOS and 0.6 V
* PMOS when all four run); an op with a mirror's K at its dead-state level is no reference: the
* bench fails. Then VDD (and the load's own supply) ramps from 0 V, with every node at 0 V and
* nothing preset (uic), in 10 us (run 1) and in 1 ms (run 2). Each run writes the DUT's supply
* current and the two output currents, each beside its value at that operating point; the post
* command (isemo.measure settle --paired) prints t_settle_us, from the ramp's end to the last time
* the signal is outside 2% of the op's supply current (0.4 uA, 2% of the 20 uA bias, for each output
* current). A cell still outside at the end of the record prints the record's length after the
* ramp, a lower bound that fails. Run 3: a 1 us ramp, then late_idd_pct, the supply current 100 us
* after the ramp against the op's (a dead mirror leaves 0.35 to 0.9 of it).
* Each transient prints start_max_mv_N, the largest |V| at t = 0 of the nodes that the .nodeset
* lines name; above 5 mV the run is no power-up, and the bench fails (no reference, no late figure).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/isemo.spice
.include isemo_load.spice
.param vdd=1.8
.option num_threads=1
* Gear (order 2) integration: with the trapezoidal rule the step in dV/dt at the ramp's end
* leaves the supply current alternating from one 20 ns sample to the next without decaying
* (383.3 / 385.7 uA at ss_cold_hv, schematic, this deck by hand), and the 2% band can read that
* numerical ringing as the cell's; gear damps it (384.5 uA flat) and leaves the cell's own settling.
* The mirror loops' own ringing (near 150 MHz) is not resolved by the 20 ns step with either method.
.option method=gear

.param tramp=10u
* k0 = 1 holds the supplies flat at vdd and the .nodeset values at running level for the operating
* point below: where Newton fails, ngspice's transient fallback follows the PWL, and a ramp from 0 V
* would leave it a dead or unpowered point as the reference. The transients run after k0 = 0: the
* supplies ramp from 0 V, and the .nodeset values are 0 V, since under uic ngspice starts a
* transient from the .nodeset values where a node has one.
.param k0=1
vdd  vdd  0 pwl(0 {k0*vdd} {tramp} {vdd})
vddl vddl 0 pwl(0 {k0*vdd} {tramp} {vdd})
vref vref 0 0.85
vsp sp 0 0.85
vsn sn 0 0.85
xsrc sp sn inp inn 0 isemo_src
* the control inverters' inputs: TM's pulled to the supply (TM low), RST_N's to ground
rtmi tmi vdd 10k
vrsti rsti 0 0
xctl tmi rsti tm rst_n vdd 0 isemo_ctl
xdut vdd 0 inp inn outp outn tm rst_n ita itb padp padn isemo
rita ita 0 100meg
ritb itb 0 100meg
rpadp padp vref 100meg
rpadn padn vref 100meg
vap outp lp 0
van outn ln 0
xload lp ln vref vddl 0 isemo_load
* running values (tt op), times k0: NMOS G1 0.75, K and K2 1.0, bb 1.0; PMOS G1 1.0, K 0.5, b 0.5
.nodeset v(xdut.xmn_a.g1)={0.75*k0} v(xdut.xmn_a.k)={1.0*k0} v(xdut.xmn_a.k2)={1.0*k0} v(xdut.xmn_a.bb)={1.0*k0}
.nodeset v(xdut.xmn_b.g1)={0.75*k0} v(xdut.xmn_b.k)={1.0*k0} v(xdut.xmn_b.k2)={1.0*k0} v(xdut.xmn_b.bb)={1.0*k0}
.nodeset v(xdut.xmp_a.g1)={1.0*k0} v(xdut.xmp_a.k)={0.5*k0} v(xdut.xmp_a.b)={0.5*k0}
.nodeset v(xdut.xmp_b.g1)={1.0*k0} v(xdut.xmp_b.k)={0.5*k0} v(xdut.xmp_b.b)={0.5*k0}

.control
set num_threads=1
save v(vdd) i(vdd) i(vap) i(van) v(xdut.xmn_a.g1) v(xdut.xmn_a.k) v(xdut.xmn_a.k2) v(xdut.xmn_a.bb)
+ v(xdut.xmn_b.g1) v(xdut.xmn_b.k) v(xdut.xmn_b.k2) v(xdut.xmn_b.bb) v(xdut.xmp_a.g1) v(xdut.xmp_a.k)
+ v(xdut.xmp_a.b) v(xdut.xmp_b.g1) v(xdut.xmp_b.k) v(xdut.xmp_b.b)
* the nodes that the .nodeset lines name: each transient must start them within 5 mV of 0 V
set presets = ( xdut.xmn_a.g1 xdut.xmn_a.k xdut.xmn_a.k2 xdut.xmn_a.bb xdut.xmn_b.g1 xdut.xmn_b.k xdut.xmn_b.k2 xdut.xmn_b.bb xdut.xmp_a.g1 xdut.xmp_a.k xdut.xmp_a.b xdut.xmp_b.g1 xdut.xmp_b.k xdut.xmp_b.b )
op
let kna = v(xdut.xmn_a.k)
let knb = v(xdut.xmn_b.k)
let k2na = v(xdut.xmn_a.k2)
let k2nb = v(xdut.xmn_b.k2)
let kpa = v(xdut.xmp_a.k)
let kpb = v(xdut.xmp_b.k)
let iop = -i(vdd)
let iopp = i(vap)
let iopn = i(van)
set rdd = "$&iop"
set rop = "$&iopp"
set ron = "$&iopn"
let iop_ua = iop * 1e6
let iopp_ua = iopp * 1e6
let iopn_ua = iopn * 1e6
echo "k_mirn_a_v = $&kna"
echo "k_mirn_b_v = $&knb"
echo "k2_mirn_a_v = $&k2na"
echo "k2_mirn_b_v = $&k2nb"
echo "k_mirp_a_v = $&kpa"
echo "k_mirp_b_v = $&kpb"
echo "idd_op_ua = $&iop_ua"
echo "op_outp_ua = $&iopp_ua"
echo "op_outn_ua = $&iopn_ua"
* no reference from an op that holds a mirror dead (NMOS K or K2 below the start-up detector's 0.45 V,
* PMOS K within 0.4 V of VDD): a zero reference fails the post command
let vd = v(vdd)
if (kna < 0.45) | (knb < 0.45) | (k2na < 0.45) | (k2nb < 0.45) | (kpa > vd - 0.4) | (kpb > vd - 0.4)
  echo "startup: the operating point holds a mirror in its dead state (K above): no reference"
  set rdd = 0
  set rop = 0
  set ron = 0
end
alterparam k0=0
foreach r 1 2 3
  if $r = 1
    alterparam tramp=10u
    reset
    tran 10n 40u 0 20n uic
  end
  if $r = 2
    alterparam tramp=1m
    reset
    tran 1u 1.04m 0 0.2u uic
  end
  if $r = 3
    alterparam tramp=1u
    reset
    tran 50n 102u 0 50n uic
  end
  let pre = 0
  set preat = none
  foreach n $presets
    let a = abs(v($n)[0])
    if a > pre
      let pre = a
      set preat = $n
    end
  end
  let pre_mv = 1000 * pre
  echo "start_max_mv_$r = $&pre_mv"
  if pre > 5m
    echo "startup: run $r starts with $preat at $&pre_mv mV: a preset initial condition, not a power-up"
    set rdd = 0
    set rop = 0
    set ron = 0
  end
  let idd = -i(vdd)
  if $r < 3
    let rdd_v = 0 * idd + $rdd
    let rop_v = 0 * idd + $rop
    let ron_v = 0 * idd + $ron
    wrdata su{$r}_idd.dat idd rdd_v
    wrdata su{$r}_out.dat i(vap) rop_v i(van) ron_v
  else
    meas tran idd_late find idd at=101u
*   no figure from a preset start or a dead reference
    if $rdd > 0
      let late = 100 * (idd_late - $rdd) / $rdd
      echo "late_idd_pct = $&late"
    end
  end
end
.endc
.end
