* ==================================================================================================
* isemo_tmctl.spice: test-mode control of ISEMO: the flow's routed netlist and the TM pull-down
* ==================================================================================================
* GENERATED FILE, do not edit. Written by flow/netlist.py from the stock OpenROAD flow's routed
* netlist of rtl/isemo_tmctl.sv (sky130hd, results/sky130hd/isemo_tmctl/base/6_final.v):
* `make tmctl` runs the flow and writes build/tmctl/isemo_tmctl.spice, `make tmctl-update` copies
* it here, and the sign-off's rebuilt check holds this file equal to the one just built.
* TEST = TM & RST_N (RST_N low forces normal mode whatever TM does); TEST_B = NORM = !TEST,
* NORM_B = TEST. NORM and NORM_B drive the four series switches (SA, SB, SOP, SON), TEST and TEST_B
* the six test-mode switches.
.subckt isemo_tmctl VDD VSS TM RST_N TEST TEST_B NORM NORM_B
* TM pull-down (added by flow/netlist.py; the logic flow has no analog device): a long, narrow
* nfet_01v8, W/L = 0.42/8, that holds an open TM pin low. It draws 7.0 uA at TM = VDD at tt,
* 4.4-7.6 uA over the four corners, nothing in normal mode (the device alone, .op, schematic).
xmpd TM VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The flow's cells, with its instance names.
x_0_ n_net2 n_net1 VSS VSS VDD VDD n_net4 sky130_fd_sc_hd__and2_1
x_1_ n_net2 n_net1 VSS VSS VDD VDD n_net3 sky130_fd_sc_hd__nand2_1
xinput1 RST_N VSS VSS VDD VDD n_net1 sky130_fd_sc_hd__clkdlybuf4s15_1
xinput2 TM VSS VSS VDD VDD n_net2 sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput3 n_net3 VSS VSS VDD VDD NORM sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput4 n_net4 VSS VSS VDD VDD NORM_B sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput5 n_net4 VSS VSS VDD VDD TEST sky130_fd_sc_hd__clkdlybuf4s15_1
xoutput6 n_net3 VSS VSS VDD VDD TEST_B sky130_fd_sc_hd__clkdlybuf4s15_1
.ends isemo_tmctl
