#!/usr/bin/env bash
# run from the project root
set -euo pipefail

root=$(pwd)
benches=$(cd "$(dirname "$0")" && pwd)
run=${1:-build/budget}
tries=${TRIES:-2}
decks="dfrbp_cq dfrbp_strike dfrbp_table dfrbp_qcrit dfrbp_setup dfrbp_four dfrbp_four_qcrit dfrbp_four_setup a21oi_table"

export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

# kit netlists, as signoff extracts them
signoff extract "$benches/kit.toml" sg13g2_dfrbp_1 sg13g2_a21oi_1

mkdir -p "$run"
cd "$run"

# kit start-up file, one thread, project root on the source path
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit
printf 'set num_threads=1\nsetcs sourcepath = ( $sourcepath %s )\n' "$root" >> .spiceinit
cp "$benches/budget.lib" .

# the deck at one corner and on one netlist
prepare() {
    sed -e "s/^\.lib budget\.lib typ$/.lib budget.lib $2/" \
        -e "s/^\.lib budget\.lib extracted$/.lib budget.lib $3/" \
        "$benches/$1.sp" > "$1.$2.$3.sp"
}

# one timed ngspice run, reported as a row
simulate() {
    local name=$1 label=$2 start wall user
    start=$(date +%s.%N)
    if ! /usr/bin/time -f '%e %U' -o "$name.$label.time" ngspice -b "$name.sp" > "$name.$label.log" 2>&1 ||
        grep -q -i '^error' "$name.$label.log"; then
        echo "$name: ngspice error, see $run/$name.$label.log" >&2
        return 1
    fi
    read -r wall user < "$name.$label.time"

    # per point cost from the date marks that the sweep decks print
    awk -v start="$start" -v name="$name" -v label="$label" -v wall="$wall" -v user="$user" '
        /Transient timepoints/ { points = $NF }
        /Total analysis time/ { analysis = $NF }
        {
            line = $0
            while (match(line, /(loaded|reset|alter)=[0-9.]+/)) {
                split(substr(line, RSTART, RLENGTH), f, "=")
                line = substr(line, RSTART + RLENGTH)
                if (f[1] == "loaded") loaded = f[2]
                if (f[1] == "reset") { reset += f[2] - last; resets++ }
                if (f[1] == "alter") { alter += f[2] - last; alters++ }
                last = f[2]
            }
        }
        END {
            split(name, part, ".")
            printf "%-17s %-5s %-10s %5s %6.2f %6.2f %6s %8s %6s %9s %9s\n", part[1], part[2], part[3], label,
                wall, user, points ? points : "-", analysis ? sprintf("%.3f", analysis) : "-",
                loaded ? sprintf("%.2f", loaded - start) : "-",
                resets ? sprintf("%.3f/%d", reset / resets, resets) : "-",
                alters ? sprintf("%.3f/%d", alter / alters, alters) : "-"
        }' "$name.$label.log"
}

{
    printf '%-17s %-5s %-10s %5s %6s %6s %6s %8s %6s %9s %9s\n' \
        deck corner netlist try wall user points analysis loaded reset alter

    for netlist in extracted schematic; do
        for corner in typ slow; do
            for deck in $decks; do
                prepare "$deck" "$corner" "$netlist"
                for try in $(seq "$tries"); do
                    simulate "$deck.$corner.$netlist" "$try"
                done
            done
        done
    done

    # two workers sharing two cores, as CI runs them
    prepare dfrbp_table typ extracted
    for worker in 1 2; do
        taskset -c 0,1 bash -c "$(declare -f simulate); run=$run; simulate dfrbp_table.typ.extracted w$worker" &
    done
    wait
} | tee times.txt
