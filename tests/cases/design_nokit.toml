# The test design with a kit that is not on this machine
kit = "nokit"

[tgate]
nmos_width_um = 2.5
nmos_length_um = 0.6
pmos_width_um = 5.0
pmos_length_um = 0.4

[cunit]
capacitance_ff = 250
