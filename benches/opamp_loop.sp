* opamp_loop: follower, charge-amplifier and reset loop gain at the op-amp output, 10 pF load

* one op-amp; the feedback network is switched between the loops with alter
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vin inp 0 dc {vcm} ac 0
vdrive drive 0 {vcm}
xdut inp inn out ibias vdd vss opamp
cload out 0 10p

* loop-gain probe at the output: ammeter, voltage injection, current injection
vsense out probe 0
vinject fb probe dc 0 ac 1
iinject 0 probe dc 0 ac 0

* DC path from fb to inn: a short at DC and over 6 TOhm from 1 Hz up. Through 10 GOhm the
* operating point needed ngspice's transient fallback at every corner, and with S1's rhigh
* chain in the deck that fallback failed at fs_cold; through this inductor it converges at once.
ldc inn fb 1e12

* the follower shorts Cf and opens Cx and Cp; the charge amplifier uses
* Cx = 0.5 pF, Cf = 1 pF and the 2 pF stray at inn
cf inn fb 1
cx drive inn 1e-30
cp inn 0 1e-30

* the reset network: S1 across C1, C2 from inn to S2 (to the output side) and S3 (to vpark).
* C1 and C2 are absent and S1 open until the reset loops; S3 stays closed so that C2's free
* plate never floats, which the operating point did not survive
vpark park 0 {vcm}
c1 inn fb 1e-30
c2 inn c2out 1e-30
xs1 fb inn reset reset_b vdd vss reset_switch
xs2 fb c2out join join_b vdd vss feedback_switch
xs3 park c2out part part_b vdd vss feedback_switch

* switch controls copy vdd with a gain of 1 and ground with 0; a deck parameter
* such as {vdd} reads as 0 inside .control, so the loops alter these gains
ereset reset 0 vdd 0 0
ereset_b reset_b 0 vdd 0 1
ejoin join 0 vdd 0 0
ejoin_b join_b 0 vdd 0 1
epart part 0 vdd 0 1
epart_b part_b 0 vdd 0 0

* the loop's nodes start at the input level: from ngspice's own start the operating point
* of a loop failed at some top levels of ff_cold and sf_cold
.nodeset v(inn)={vcm} v(fb)={vcm} v(out)={vcm} v(probe)={vcm}

* every node has 10 GOhm to ground: the thermal node of each rhigh segment (r3_cmc) is held
* only through its thermal resistance, and without the shunt the operating point failed at
* ff_cold 2.6 V (the first op) and 3.1 V (the reset loop at 1 pF). Over the 137 decks of the
* spec run the shunt moved a0_db by at most 0.13 dB and pm_deg by at most 0.15 degrees.
.option reltol=1e-4 rshunt=1e10

.control
set num_threads=1

* DC point: the output must sit at the input level, or no loop gain is measured,
* so that the rows fail for want of figures rather than pass on a wrong operating point
op
let dc_error_v = abs(v(out) - v(inp))
print dc_error_v
if dc_error_v > 5e-3
echo "opamp_loop: the output is off its input level at the operating point; no loop gain measured"
else

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(probe)/v(fb)
* and Ti the ratio of the injected current into the amplifier to that into the network,
* written without dividing by the network's current, which a follower can make zero

* follower, voltage then current injection
ac dec 10 1 1g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 10 1 1g
let tv = -ac1.v(probe) / ac1.v(fb)
let into_amplifier = -i(vsense)
let into_network = 1 + i(vsense)
let loop = (tv * into_amplifier - into_network) / (tv * into_network + into_amplifier + 2 * into_network)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac a0_db find loop_db at=1
meas ac gbw_hz when loop_db=0 fall=1
meas ac phase find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase - 360 * floor((180 + phase) / 360)
print pm_deg

* charge amplifier, voltage then current injection
alter cf = 1p
alter cx = 0.5p
alter cp = 2p
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 10 1 1g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 10 1 1g
let tv = -ac3.v(probe) / ac3.v(fb)
let into_amplifier = -i(vsense)
let into_network = 1 + i(vsense)
let loop = (tv * into_amplifier - into_network) / (tv * into_network + into_amplifier + 2 * into_network)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac phase find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase - 360 * floor((180 + phase) / 360)
print pm_deg

* reset loop at the 0.5 pF setting: S1 closed across C1, C2 parked on vpark through S3,
* Cx = 1.1 pF and the 2 pF stray. The switches change the DC network, and each ac solves
* its operating point afresh, so the output's level is checked again before each reset loop
alter cf = 1e-30
alter cx = 1.1p
alter c1 = 0.5p
alter c2 = 0.5p
alter @ereset[gain] = 1
alter @ereset_b[gain] = 0
op
let dc_error_v = abs(v(out) - v(inp))
print dc_error_v
if dc_error_v > 5e-3
echo "opamp_loop: the output is off its input level in the reset loop at 0.5 pF; no loop gain measured"
else
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 10 1 1g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 10 1 1g
let tv = -ac5.v(probe) / ac5.v(fb)
let into_amplifier = -i(vsense)
let into_network = 1 + i(vsense)
let loop = (tv * into_amplifier - into_network) / (tv * into_network + into_amplifier + 2 * into_network)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac phase find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase - 360 * floor((180 + phase) / 360)
print pm_deg

* reset loop at the 1 pF setting: C2 joins C1 across S1 through S2
alter @epart[gain] = 0
alter @epart_b[gain] = 1
alter @ejoin[gain] = 1
alter @ejoin_b[gain] = 0
op
let dc_error_v = abs(v(out) - v(inp))
print dc_error_v
if dc_error_v > 5e-3
echo "opamp_loop: the output is off its input level in the reset loop at 1 pF; no loop gain measured"
else
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 10 1 1g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 10 1 1g
let tv = -ac7.v(probe) / ac7.v(fb)
let into_amplifier = -i(vsense)
let into_network = 1 + i(vsense)
let loop = (tv * into_amplifier - into_network) / (tv * into_network + into_amplifier + 2 * into_network)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac phase find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase - 360 * floor((180 + phase) / 360)
print pm_deg
end
end
end
.endc
.end
