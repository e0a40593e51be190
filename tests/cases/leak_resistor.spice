* resistors across the supply, 0.4 pA at 1.8 V and 1.05 percent more
.subckt leak_resistor A TE_B VGND VNB VPB VPWR Z
rleak VPWR VGND 4.5e12
.ends
.subckt leak_resistor_past A TE_B VGND VNB VPB VPWR Z
rleak VPWR VGND 4.45324e12
.ends
