# A design file with a broken table header and a length that is not a number
kit = "ihp-sg13g2"

[tgate
nmos_width_um = 1.0
nmos_length_um = 0.45um
