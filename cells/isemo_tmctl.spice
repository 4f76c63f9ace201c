* ==================================================================================================
* isemo_tmctl.spice: test-mode control of ISEMO, from the kit's sky130_fd_sc_hd cells
* ==================================================================================================
* TEST = TM & RST_N (RST_N low forces normal mode whatever TM does); NORM = !TEST.
* TEST_B and NORM_B are separate drivers so that each switch-gate net has its own buffer.
* TM has a pull-down: a long, narrow nfet_01v8 that holds an open TM pin low (it draws 4.4-7.6 uA
* while TM is driven high, nothing in normal mode). rtl/isemo_tmctl.sv is the same function for
* the logic flow (flow/); the benches simulate this netlist.
.subckt isemo_tmctl VDD VSS TM RST_N TEST TEST_B NORM NORM_B
* pull-down: W/L = 0.42/8, the narrowest width at a long L: 7.0 uA at TM = VDD at tt, 4.4-7.6 uA
* over the four corners, 0 at TM = 0 (the cell alone, .op by hand, schematic)
xmpd TM VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NORM = !(TM & RST_N); buffered copies for the switch gates: NORM and NORM_B drive the four
* series switches (SA, SB, SOP, SON), TEST and TEST_B the six test-mode switches
xnand TM RST_N VSS VSS VDD VDD nt sky130_fd_sc_hd__nand2_1
xi1 nt VSS VSS VDD VDD tt sky130_fd_sc_hd__inv_1
xb_norm nt VSS VSS VDD VDD NORM sky130_fd_sc_hd__buf_2
xb_testb nt VSS VSS VDD VDD TEST_B sky130_fd_sc_hd__buf_2
xb_test tt VSS VSS VDD VDD TEST sky130_fd_sc_hd__buf_2
xb_normb tt VSS VSS VDD VDD NORM_B sky130_fd_sc_hd__buf_2
.ends isemo_tmctl
