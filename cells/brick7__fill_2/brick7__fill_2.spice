* brick7__fill_2: rails, well and implants over 2 sites, no devices
.subckt brick7__fill_2 VGND VNB VPB VPWR
.ends
