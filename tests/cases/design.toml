# Sizes for the netlister test: unequal devices, a rectangular unit
kit = "ihp-sg13g2"

[tgate]
nmos_width_um = 2.5
nmos_length_um = 0.6
pmos_width_um = 5.0
pmos_length_um = 0.4

[cunit]
width_um = 9.0
length_um = 12.5
