#!/bin/sh
set -eu
here=$(cd "$(dirname "$0")" && pwd)
# logs go to OUT, or to a new temporary directory
out=${OUT:-$(mktemp -d)}
mkdir -p "$out"
export OMP_NUM_THREADS=1

run() {
    deck=$1
    corner=$2
    temperature=$3
    name=$(basename "$deck" .sp)_${corner}_${temperature}
    sed -e "s/^\(\.lib .*\) tt\$/\1 $corner/" -e "s/^\.temp .*/.temp $temperature/" "$here/$deck" > "$out/$name.sp"
    if [ "${4:-}" = without_feedback ]; then
        grep -v feedback "$out/$name.sp" > "$out/$name.trimmed" && mv "$out/$name.trimmed" "$out/$name.sp"
    fi
    ngspice -b "$out/$name.sp" > "$out/$name.log" 2>&1 || echo "$name failed, see $out/$name.log"
    grep -E '^(figure|sweep|trajectory|corner) ' "$out/$name.log" | sed "s/^/$name /" > "$out/$name.figures"
}

pair() {
    run "$1" "$2" "$3" &
    if [ $# -gt 3 ]; then
        run "$4" "$5" "$6" &
    fi
    wait
}

# At ss 0 C the feedback copy leaks about 1.4 aA, below abstol, and its operating point does not converge,
# so it is left out there and the cold run gives the well and stack figures only.

cases=${*:-1 2 3}
for case in $cases; do
    case $case in
        1)
            pair well_diode.sp tt 27 well_diode.sp tt 100
            pair well_diode.sp ff 27 well_diode.sp ff 100
            run well_diode.sp ss 0 without_feedback
            files="well_diode_tt_27 well_diode_tt_100 well_diode_ff_27 well_diode_ff_100 well_diode_ss_0"
            ;;
        2)
            pair rectification.sp tt 27 rectification.sp ss 0
            files="rectification_tt_27 rectification_ss_0"
            ;;
        3)
            pair common_mode.sp ss 0 common_mode.sp ff 100
            pair common_mode.sp tt 27
            files="common_mode_ss_0 common_mode_ff_100 common_mode_tt_27"
            ;;
        *)
            echo "unknown case $case" >&2
            exit 1
            ;;
    esac
    for file in $files; do
        case $file in
            well_diode_tt_27) cat "$out/$file.figures" ;;
            *) grep -v ' sweep ' "$out/$file.figures" || true ;;
        esac
    done
done
echo "logs in $out"
