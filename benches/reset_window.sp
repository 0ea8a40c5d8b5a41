* reset_window: reset-loop phase margin and frozen reset noise against the reset switch's resistance

* a study deck, not a signed-off bench: S1 is an ideal resistor, and leasizer reset-window
* supplies the corner, level, feedback setting and resistance
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vin inp 0 dc {vcm} ac 0
vdrive drive 0 {vcm}
xdut inp inn out ibias vdd vss opamp
cload out 0 10p

* loop-gain probe at the output, as in opamp_loop
vsense out probe 0
vinject fb probe dc 0 ac 1
iinject 0 probe dc 0 ac 0

* reset state: S1 and the feedback across it, Cx, the stray and the parked C2 at inn
rs1 inn fb {rs1}
cacross inn fb {c_across}
cparked inn 0 {c_parked}
cx drive inn 1.1p
cp inn 0 2p

* frozen output error: v(out) - v(inn) (Cg + Cf) / Cf
eout outcopy 0 out 0 1
efrozen frozen outcopy inn 0 {-frozen_gain}

* a 1 TOhm shunt on every node: the matched groups' even finger counts, with the
* floating pairs split into two fingers as well, left the operating point at ff_cold,
* 3.1 V, 1 pF and 100 kOhm at NaN, and the transient fallback failed; the shunt finds it,
* and moves the reading of the sizes before by 0.0005 degrees there (60.378 against 60.3775)
.option reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* Middlebrook's double injection, as in opamp_loop
ac dec 10 1k 1g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 10 1k 1g
let tv = -ac1.v(probe) / ac1.v(fb)
let into_amplifier = -i(vsense)
let into_network = 1 + i(vsense)
let loop = (tv * into_amplifier - into_network) / (tv * into_network + into_amplifier + 2 * into_network)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac phase find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase - 360 * floor((180 + phase) / 360)
print pm_deg

* frozen noise from the drive frequency up; slower noise is common to reset and sample
noise v(frozen) vin dec 20 10k 1g 1
let frozen_v = onoise_total
let s1_v = onoise_total_rs1
print frozen_v s1_v
.endc
.end
