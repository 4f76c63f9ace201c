* ==================================================================================================
* isemo_load.spice: bench fixtures around ISEMO (load, source, control), not part of the IP
* ==================================================================================================
* isemo_load: what each output of ISEMO drives in the filter. Per output: 2 pF cap_mim_m3_1
* (31.5 x 31.5 um, 2.00 pF at tt), the next stage's input (a second isemo_vi, biased as in use by
* its own isemo_bias on its own supply VDDL so that the DUT's supply current stays apart), and
* 10 kOhm res_high_po_1p41 (l = 42.2 um, 10.0 kOhm at tt) to the 0.85 V reference: the filter's
* damping. The next stage's drain currents go into diode-connected nfet_01v8_lvt devices that
* stand in for its NMOS mirror inputs (about 0.3-0.4 V).
.subckt isemo_load OUTP OUTN VREF VDDL VSS
xcp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrp OUTP VREF VSS sky130_fd_pr__res_high_po_1p41 l=42.2
xrn OUTN VREF VSS sky130_fd_pr__res_high_po_1p41 l=42.2
xbl VDDL VSS LVBP LVBN isemo_bias
xvl VDDL VSS OUTP OUTN LVBP LVBN LDA LDB isemo_vi
xda LDA LDA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdb LDB LDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends isemo_load

* isemo_src: the differential source's real impedance, 100 Ohm res_high_po_5p73 (l = 0.5 um,
* 101 Ohm at tt) in series with each input.
.subckt isemo_src SP SN INP INN VSS
xrp SP INP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrn SN INN VSS sky130_fd_pr__res_high_po_5p73 l=0.5
.ends isemo_src

* isemo_ctl: TM and RST_N each through a kit inverter, as from the chip's logic. TMI and RSTI
* are the inverters' inputs: TMI high is normal mode, RSTI low releases reset.
.subckt isemo_ctl TMI RSTI TM RST_N VDD VSS
xitm TMI VSS VSS VDD VDD TM sky130_fd_sc_hd__inv_1
xirst RSTI VSS VSS VDD VDD RST_N sky130_fd_sc_hd__inv_1
.ends isemo_ctl
