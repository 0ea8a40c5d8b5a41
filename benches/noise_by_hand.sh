#!/bin/sh
# channel_noise outside sign-off: one corner and seed, with the cycle counts given; with
# 'quiet' every source is scaled to zero, for the transient's own spread of the readings.
# usage: benches/noise_by_hand.sh CORNER SEED CYCLES_LOW CYCLES_HIGH [quiet]
set -eu
corner=$1 seed=$2 low=$3 high=$4 quiet=${5:-}
case $quiet in
    ''|quiet) ;;
    *) echo "noise_by_hand: the fifth argument can only be quiet" >&2; exit 2 ;;
esac

case $corner in
    tt) process=tt res=typ cap=typ temp=27 ;;
    ff_hot) process=ff res=bcs cap=bcs temp=85 ;;
    ss_hot) process=ss res=wcs cap=wcs temp=85 ;;
    *) echo "noise_by_hand: no corner $corner here" >&2; exit 2 ;;
esac

root=$(pwd)
folder=build/noise/${corner}_seed${seed}_${low}_${high}${quiet:+_quiet}
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"

# header, then the bench with its cycle counts replaced
{
    echo "* channel_noise at $corner, seed $seed, $low and $high cycles"
    echo ".lib cornerMOShv.lib mos_$process"
    echo ".lib cornerRES.lib res_$res"
    echo ".lib cornerCAP.lib cap_$cap"
    echo ".temp $temp"
    echo ".option seed=$seed"
    echo ".param vdd=3.3"
    for cell in channel opamp reset_switch feedback_switch sample_switch cunit; do
        echo ".include $root/cells/$cell.spice"
    done
    tail -n +2 benches/channel_noise.sp \
        | sed "s/^\.param cycles_low = 32\$/.param cycles_low = $low/; s/^\.param cycles_high = 16\$/.param cycles_high = $high/"
} > "$folder/deck.sp"
grep -q "^\.param cycles_low = $low\$" "$folder/deck.sp"
grep -q "^\.param cycles_high = $high\$" "$folder/deck.sp"
if [ -n "$quiet" ]; then
    sed -i 's/^\(alter v[a-z0-9]*_scale dc = \)\$&.*$/\10/' "$folder/deck.sp"
    [ "$(grep -c '^alter v[a-z0-9]*_scale dc = \$&' "$folder/deck.sp")" -eq 0 ]
    [ "$(grep -c '^alter v[a-z0-9]*_scale dc = 0$' "$folder/deck.sp")" -ge 12 ]
fi

cd "$folder"
PDK=ihp-sg13g2 ngspice -b deck.sp > run.log 2>&1
if grep -q "^vn_rms = " run.log; then
    grep -E "^(held_rms|vn_held|vn_ktc|vn_a2|vn_a2_1m|vn_rms|dr_db)(_fb1p)? = |Total analysis time" run.log \
        | sed "s/^/$corner seed $seed: /"
else
    echo "noise_by_hand: $folder/run.log has no vn_rms" >&2
    exit 1
fi
