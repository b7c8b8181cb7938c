# every diffusion within 15 um of a tap: a tap every 14 um in each row, rows staggered
tapcell -distance 14 -tapcell_master "$::env(TAP_CELL_NAME)"
