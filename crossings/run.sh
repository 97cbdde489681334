#!/bin/sh
# colnotch crossing and mismatch runs, three simulations at a time
#   crossings/run.sh crossings    every bench at every crossing, the switch sweep and the supply ramps
#   crossings/run.sh mismatch     step, enable and loop at tt with 8 mismatch samples
set -u

config=crossings/colnotch.crossings.toml
logs=build/crossings
jobs=3
corners="ss_cold_high_supply ff_hot_low_supply ff_cold ss_cold_passives_low ff_hot_passives_high"

# One simulation: its command, start time and output go to build/crossings/NAME.log.
one() {
    name=$1
    shift
    log=$logs/$name.log
    mkdir -p "$logs"
    {
        echo "started $(date -u '+%Y-%m-%d %H:%M:%S') UTC"
        echo "command $*"
    } > "$log"
    if "$@" >> "$log" 2>&1; then
        echo "ended $(date -u '+%Y-%m-%d %H:%M:%S') UTC" >> "$log"
        echo "$name passed through signoff sim"
    else
        echo "ended $(date -u '+%Y-%m-%d %H:%M:%S') UTC, exit $?" >> "$log"
        echo "$name FAILED, see $log"
        return 1
    fi
}

# The longest benches go first so that the three slots stay full.
crossing_jobs() {
    for corner in tt ss_cold ff_hot; do
        echo "ramp_en_high $corner"
    done
    for bench in enable step clkgen loop; do
        for corner in $corners; do
            echo "$bench $corner"
        done
    done
    echo "switch_resistance ss_cold"
}

case ${1:-} in
one)
    one "$2-$3" signoff sim "$config" "$2" --corner "$3" -j 1 --out "build/signoff/crossings/$2-$3"
    ;;
crossings)
    crossing_jobs | xargs -P "$jobs" -L 1 "$0" one
    ;;
mismatch)
    status=0
    for bench in step enable loop; do
        one "mismatch-$bench" signoff sim signoff/colnotch.toml "$bench" --corner tt --samples 8 \
            -j "$jobs" --out "build/signoff/mismatch/$bench" || status=1
    done
    exit $status
    ;;
*)
    echo "usage: $0 crossings | mismatch" >&2
    exit 2
    ;;
esac
