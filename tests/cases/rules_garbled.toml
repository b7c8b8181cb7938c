# brick7 rules cut short inside a table header
[process]
kit = "sky130"
grid = 0.005
dbu = 0.001

[site
name = "brick7_site"
width = 0.46
height = 2.38
