# Sizes for the netlister test: unequal devices, and a unit target of its own
kit = "ihp-sg13g2"

[tgate]
nmos_width_um = 2.5
nmos_length_um = 0.6
pmos_width_um = 5.0
pmos_length_um = 0.4

[cunit]
capacitance_ff = 250
