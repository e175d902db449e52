#!/usr/bin/env bash
# Runs one bench at the crossings of the specification's ranges that no signoff corner holds.
set -euo pipefail
bench=${1:?usage: benches/crossings.sh BENCH [POST]}
post=${2:-}
root=$(cd "$(dirname "$0")/.." && pwd)
kit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"

# CROSSINGS
# name, transistors, passives, temperature in C, supply in V
crossings=(
    "ff_hot_low ff typ 85 1.08"
    "ss_hot_bcs ss bcs 85 1.08"
    "ff_cold_wcs ff wcs -40 1.32"
    "ff_hot_wcs ff wcs 85 1.32"
)

# DRAWN=1 simulates the blocks as extracted, with their fingers merged (make layout)
netlist="$root/circuits/kitemirror.spice"
runs="$root/build/crossings/$bench"
if [ "${DRAWN:-0}" = 1 ]; then
    runs="$root/build/crossings/drawn/$bench"
    mkdir -p "$runs"
    for block in gm_in gm_fb gm_out cmfb bias; do
        [ -s "$root/build/merged/$block.spice" ] || { echo "build/merged/$block.spice is missing"; exit 1; }
    done
    sed -e "s#^\.include \(.*\)\.spice#.include $root/build/merged/\1.spice#" "$netlist" >"$runs/kitemirror.spice"
    netlist="$runs/kitemirror.spice"
fi

for crossing in "${crossings[@]}"; do
    read -r name process passives temp vdd <<<"$crossing"
    folder="$runs/$name"
    mkdir -p "$folder"
    cp "$kit/.spiceinit" "$folder/.spiceinit"
    echo "set num_threads=1" >>"$folder/.spiceinit"
    {
        sed -n 1p "$root/benches/$bench.spice"
        echo ".lib cornerMOSlv.lib mos_$process"
        echo ".lib cornerRES.lib res_$passives"
        echo ".lib cornerCAP.lib cap_$passives"
        echo ".option reltol=1e-4 method=gear"
        echo ".temp $temp"
        sed -e '1d' -e "s#^\.include \.\./circuits/kitemirror.spice#.include $netlist#" -e "s#^\.include \.\./#.include $root/#" \
            -e "s#^\.include fixture.spice#.include $root/benches/fixture.spice#" \
            -e "s#^\.param vdd=.*#.param vdd=$vdd#" "$root/benches/$bench.spice"
    } >"$folder/deck.sp"
    (cd "$folder" && PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$folder" ngspice -b deck.sp >run.log 2>&1) || { echo "$name: ngspice failed, see $folder/run.log"; exit 1; }
    if grep -qE '^(Error|.*failed!)' "$folder/run.log"; then
        echo "$name: a measure failed, see $folder/run.log"
        exit 1
    fi
    if [ -n "$post" ]; then
        (cd "$root" && SIGNOFF_DIR="$folder" python3 "benches/$post" >>"$folder/run.log" 2>&1) || { echo "$name: $post failed, see $folder/run.log"; exit 1; }
    fi
    echo "$name ($process, $passives passives, $temp C, $vdd V): $(grep -E '^[a-z_0-9]+ *= *[-0-9.e+]+' "$folder/run.log" | awk '{printf "%s=%s ", $1, $3}')"
done
