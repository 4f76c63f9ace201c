* Test input of flow/netlist.py: three .subckt headers in the form of the kit's
* sky130_fd_sc_hd.spice (written for the test; the bodies are left out).
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR
+ Y
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
