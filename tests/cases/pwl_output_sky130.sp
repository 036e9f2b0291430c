* an output in the sky130 inverters' pin order whose edges bend between 20% and 80% of 1.6 V, so a slew taken at
* other thresholds differs from the one at 20% and 80% by more than a scale factor
.subckt sky130_fd_sc_hd__pwl_1 A VGND VNB VPB VPWR Y
vout y vgnd pwl(0 1.6 100p 1.6 200p 0.8 600p 0 2300p 0 2400p 0.4 2500p 1.6)
.ends
