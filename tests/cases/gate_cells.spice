* Made-up cells in the kit's pin order (inputs, VGND VNB VPB VPWR, outputs), with no devices
.subckt demo__nand2 A B VGND VNB VPB VPWR Y
.ends

.subckt demo__dfrtp CLK D RESET_B VGND VNB VPB VPWR
+ Q
.ends

.SUBCKT demo__conb VGND VNB VPB VPWR HI LO
.ENDS
