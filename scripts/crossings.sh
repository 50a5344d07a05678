#!/usr/bin/env bash
# Crossed corners of each block's shortest testbench
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
benches=${BENCHES:-head_match comparator noise dac_ratio}

# Run one bench at a locked corner with a crossed supply or temperature
crossed() {
    local bench=$1 corner=$2 at=$3 name=$4
    echo "crossings: $bench at $name"
    signoff sim signoff/gisamp.toml "$bench" --corner "$corner" --at "$at" --samples 0 \
        --out "$out/$bench.$name" > "$out/$bench.$name.log" 2>&1
    grep -E "^$bench |^row " "$out/$bench.$name.log"
}

# Run one bench with resistors and capacitors at the other extreme from the transistors
opposite() {
    local bench=$1 corner=$2 from=$3 to=$4 name=$5
    echo "crossings: $bench at $name"
    signoff sim signoff/gisamp.toml "$bench" --corner "$corner" --samples 0 \
        --out "$out/$bench.$name" > "$out/$bench.$name.base.log" 2>&1
    local run
    run=$(dirname "$(find "$out/$bench.$name/spec/$bench" -name run.sp | head -n 1)")
    sed -i "s/res_$from/res_$to/; s/cap_$from/cap_$to/" "$run/run.sp"
    grep -E "cornerRES|cornerCAP" "$run/run.sp"
    cp "$out/$bench.$name/spice/.spiceinit" "$run/"
    (cd "$run" && ngspice -b run.sp > run.log 2>&1)
    echo "ngspice exit $?"
    local post
    post=$(python3 -c "import tomllib,sys; c=tomllib.load(open('signoff/gisamp.toml','rb')); print(next((b.get('post','') for b in c['bench'] if b['name']=='$bench'), ''))")
    grep -E "^[a-z_]+ = " "$run/run.log" | grep -vE "^(vs|tfall|trise|idrv|level|held|early|late) "
    if [ -n "$post" ]; then
        SIGNOFF_DIR=$run SIGNOFF_TEMP=$(grep -m1 "^.temp" "$run/run.sp" | awk '{print $2}') $post
    fi
}

for bench in $benches; do
    crossed "$bench" slow_cold vdd=1.32 ss_1v32_m40c
    crossed "$bench" fast_hot vdd=1.08 ff_1v08_85c
    crossed "$bench" fast_hot temp=-40 ff_1v32_m40c
    opposite "$bench" slow_hot wcs bcs ss_rc_bcs
    opposite "$bench" fast_hot bcs wcs ff_rc_wcs
done
