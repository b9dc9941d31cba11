* pin order of the test cells
.subckt test__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt test__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
