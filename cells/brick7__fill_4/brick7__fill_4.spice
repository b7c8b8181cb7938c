* brick7__fill_4: rails, well and implants over 4 sites, no devices
.subckt brick7__fill_4 VGND VNB VPB VPWR
.ends
