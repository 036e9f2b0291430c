* subcircuit lines of sky130 inverters; inv_1 and inv_4 keep the pin order of the kit's extracted netlists, and
* inv_2 lists the same pins in another order
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__inv_2 Y VPWR A VNB VGND VPB
.ends
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
.ends
