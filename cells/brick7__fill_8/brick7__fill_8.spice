* brick7__fill_8: rails, well and implants over 8 sites, no devices
.subckt brick7__fill_8 VGND VNB VPB VPWR
.ends
