* opamp_psrr: supply rejection of the follower at 1 kHz

* mid-range for the locked row, which has no levels. For psrr_levels signoff
* writes vcm again after the deck, and ngspice keeps the last value.
.param vcm=1.65

vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
iref vdd ibias 10u
vin inp 0 dc {vcm} ac 0
xdut inp out out ibias vdd vss opamp
cload out 0 10p

* from ngspice's own start the operating point at ss_cold and 1.65 V needed the
* transient fallback, which left the output 4 uV short of its settled level
.nodeset v(out)={vcm}

.option reltol=1e-4

.control
set num_threads=1

* DC point: an output stuck at a rail would show a large rejection, so the
* output must sit within 5 mV of its input before anything is measured
op
if length(v(out)) = 1
let dc_error_v = abs(v(out) - v(inp))
print dc_error_v
else
let dc_error_v = 1
echo "opamp_psrr: no operating point"
end
if dc_error_v > 5e-3
echo "opamp_psrr: the output is off its input level; no rejection measured"
else

* 1 V on vdd, so the rejection is the inverse of the output
ac lin 1 1k 1k
if length(v(out)) = 1
let psrr_db = -db(v(out))
print psrr_db
else
echo "opamp_psrr: the ac analysis gave no point at 1 kHz"
end
end
.endc
.end
