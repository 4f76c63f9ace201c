* kit_cells.spice: two subcircuits in the form of the kit's standard-cell SPICE library
* (sky130_fd_sc_hd.spice), written for the model's test of the kit cells that a whole-cell deck
* needs (tests/test_model.py); the test simulates neither, so their devices are placeholders.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
* stands in for the kit's other cells: the test finds it left out
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
.ends
