* TAVIS threshold test: a series resistor as a one-input cell
.subckt case_rc A VGND VNB VPB VPWR X
r1 A X 10k
.ends case_rc
