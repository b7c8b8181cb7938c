# brick7 rules with a table that bricklint does not read
# brick7 template on sky130. Every number of the template lives here once;
# bricklint, the layout generators, the LEF writer and the block's platform read it.

[process]
kit = "sky130A"
grid = 0.005
dbu = 0.001

[layers]
nwell = [64, 20]
nwell_pin = [64, 16]
nwell_label = [64, 5]
pwell_pin = [122, 16]
pwell_label = [64, 59]
diff = [65, 20]
tap = [65, 44]
poly = [66, 20]
licon = [66, 44]
npc = [95, 20]
nsdm = [93, 44]
psdm = [94, 20]
hvtp = [78, 44]
li1 = [67, 20]
li1_pin = [67, 16]
li1_label = [67, 5]
mcon = [67, 44]
met1 = [68, 20]
met1_pin = [68, 16]
met1_label = [68, 5]
boundary = [235, 4]

# LEF layers of the well pins VPB and VNB, which lefgds holds to the GDS nwell
# and to the cell outside it
[lef]
nwell = "nwell"
pwell = "pwell"
local_interconnect = "li1"
first_metal = "met1"
upper_metals = ["met2", "met3", "met4", "met5"]

[site]
name = "brick7_site"
width = 0.46
height = 2.38
symmetry = "Y"
class = "CORE"

# rails are centred on the bottom (VGND) and top (VPWR) edges, shared with the flipped row
[rails]
layers = ["met1", "li1"]
met1_width = 0.48
li1_width = 0.17
mcon_pitch = 0.46
mcon_offset = 0.23

[tracks]
horizontal_layer = "met1"
horizontal_pitch = 0.34
horizontal_offset = 0.17
horizontal_free = [0.51, 0.85, 1.19, 1.53, 1.87]
vertical_layers = ["li1", "met2"]
vertical_pitch = 0.46
vertical_offset = 0.23

# an access point is an mcon of this size centred on a crossing of a vertical
# track and a free horizontal track, inside the pin, with its met1 landing clear
[access]
cut = 0.17
landing_width = 0.23
landing_length = 0.29
min_points = 1
met1_width = 0.14

# the kit's tracks of the metals above met1, for a pin drawn on them alone
[tracks.met2]
direction = "vertical"
pitch = 0.46
offset = 0.23
width = 0.14
spacing = 0.14

[tracks.met3]
direction = "horizontal"
pitch = 0.68
offset = 0.34
width = 0.3
spacing = 0.3

[tracks.met4]
direction = "vertical"
pitch = 0.92
offset = 0.46
width = 0.3
spacing = 0.3

[tracks.met5]
direction = "horizontal"
pitch = 3.4
offset = 1.7
width = 1.6
spacing = 1.6

# nwell starts above the nfet region and runs past the top edge and both side
# edges, so it merges with the flipped row above and with every side neighbour
[nwell]
bottom = 1.03
top_overhang = 0.19
side_overhang = 0.19

# diffusion keeps 0.235 from the top and bottom edges, so that a gate's
# 0.13 endcap leaves 0.105 of poly keep-out towards the flipped row
[diffusion]
n_bottom = 0.235
n_top = 0.655
p_bottom = 1.25
p_top = 2.145

# half the kit's spacing, from the left and right edges
[keepout.side]
diff = 0.135
tap = 0.135
poly = 0.105
licon = 0.085
npc = 0.135
li1 = 0.085
mcon = 0.095
met1 = 0.07

# from the top and bottom edges; li1, mcon and met1 of the rails are excepted
[keepout.end]
diff = 0.135
tap = 0.135
poly = 0.105
licon = 0.085
npc = 0.135

# the tap's diffusions sit inside its own implant bands, clear of the rails
[tap]
cell = "brick7__tap_1"
max_distance = 15.0
n_bottom = 1.63
n_top = 2.04
p_bottom = 0.315
p_top = 0.9

# implant bands that each side edge of a cell of the class must show, each
# running exactly to the side edges. Every class shows nsdm at VGND and psdm
# at VPWR and carries those bands past the edge by end_overhang, so the flipped
# row always meets its own implant, and the tap's edge bands, which are only
# 0.19 inside the cell, still meet nsdm.2 and psdm.2 on their own.
# hvtp starts 0.18 below diffusion.p_bottom (hvtp.3) and stops at the top edge,
# where it merges with the flipped row's band; every class carries it, so no
# seam leaves a gap under hvtp.2.
[implants]
end_overhang = 0.19

[profile.core]
nsdm = [[-0.19, 1.125]]
psdm = [[1.125, 2.57]]
hvtp = [[1.07, 2.38]]

[profile.tap]
nsdm = [[-0.19, 0.19], [1.505, 2.165]]
psdm = [[0.19, 1.505], [2.165, 2.57]]
hvtp = [[1.07, 2.38]]

[extra]
note = "not a rule"
