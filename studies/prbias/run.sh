#!/bin/sh
set -eu
here=$(cd "$(dirname "$0")" && pwd)
# logs go to OUT, or to a new temporary directory
out=${OUT:-$(mktemp -d)}
mkdir -p "$out"
export OMP_NUM_THREADS=1

# the kit's start-up settings, as kisa_gmid.spice.run writes them
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/.spiceinit"
cp "$here/generators.sp" "$out/generators.sp"

# A job is deck:process:temperature. operating_gmin is operating.sp with gmin 1e-21 S, and settle and settle_fine take the simulated seconds as a
# fourth field. settle steps at most a 5000th of the run and settle_fine, its second simulation,
# a 10000th with abstol 1e-17. The step bound is 1.2 times the points of the ceiling, plus 1000.
run() {
    deck=$(echo "$1" | cut -d: -f1)
    process=$(echo "$1" | cut -d: -f2)
    temperature=$(echo "$1" | cut -d: -f3)
    name=$(echo "$1" | tr : _)
    case $deck in
        operating|wells|elements)
            sed -e "s/^\(\.lib .*\) tt\$/\1 $process/" -e "s/^\.temp .*/.temp $temperature/" \
                -e "s/forced\.txt/$name.forced.txt/" "$here/$deck.sp" > "$out/$name.sp"
            ;;
        operating_gmin)
            sed -e "s/^\(\.lib .*\) tt\$/\1 $process/" -e "s/^\.temp .*/.temp $temperature/" \
                -e "s/gmin=1e-18/gmin=1e-21/" -e "s/forced\.txt/$name.forced.txt/" "$here/operating.sp" > "$out/$name.sp"
            ;;
        settle|settle_fine)
            seconds=$(echo "$1" | cut -d: -f4)
            if [ -z "$seconds" ]; then
                echo "job $1 needs deck:process:temperature:seconds" >&2
                return 1
            fi
            if [ "$deck" = settle ]; then
                points=5000
                abstol=1e-15
            else
                points=10000
                abstol=1e-17
            fi
            step=$(awk -v s="$seconds" -v p="$points" 'BEGIN { printf "%g", s / p }')
            steps=$(awk -v p="$points" 'BEGIN { printf "%d", 1.2 * p + 1000 }')
            sed -e "s/^\(\.lib .*\) tt\$/\1 $process/" -e "s/^\.temp .*/.temp $temperature/" \
                -e "s/abstol=1e-15/abstol=$abstol/" -e "s/^let stop_time = .*/let stop_time = $seconds/" \
                -e "s/^stop after .*/stop after $steps/" -e "s/^tran 2m \(.*\) 0 2m\$/tran $step \1 0 $step/" \
                -e "s/settle\.txt/$name.settle.txt/" "$here/settle.sp" > "$out/$name.sp"
            ;;
        *)
            echo "unknown deck $deck" >&2
            return 1
            ;;
    esac
    (cd "$out" && ngspice -b "$name.sp" > "$name.log" 2>&1) || echo "$name failed, see $out/$name.log"
    # ngspice exits 0 after falling back to a transient operating point
    if grep -qiE 'error|abort|transient op|timestep too small|singular matrix|no convergence|iteration limit' "$out/$name.log"; then
        echo "$name did not converge, see $out/$name.log"
    fi
}

jobs=${*:-"operating:tt:27 operating:ss:0 operating:ss:100 operating:ff:0 operating:ff:100 operating:tt:0 operating:tt:100
wells:tt:27 wells:ss:0 wells:ss:100 wells:ff:0 wells:ff:100 wells:tt:0 wells:tt:100
elements:tt:27 elements:ss:0 elements:ss:100 elements:ff:0 elements:ff:100 elements:tt:0 elements:tt:100
settle:tt:27:20 settle:ss:0:500 settle:ss:100:0.05 settle:ff:0:500 settle:ff:100:0.05 settle:tt:0:500 settle:tt:100:0.05
settle_fine:tt:27:20 settle_fine:ss:0:500 operating_gmin:ss:0 operating_gmin:tt:27"}

# two runs at most at once
set -- $jobs
while [ $# -gt 0 ]; do
    run "$1" &
    shift
    if [ $# -gt 0 ]; then
        run "$1" &
        shift
    fi
    wait
done

PYTHONPATH="$here/../..${PYTHONPATH:+:$PYTHONPATH}" python3 "$here/summary.py" "$out"
echo "logs in $out"
