* brick7__fill_1: rails, well and implants over 1 sites, no devices
.subckt brick7__fill_1 VGND VNB VPB VPWR
.ends
