#!/bin/sh
set -eu
here=$(cd "$(dirname "$0")" && pwd)
# logs go to OUT, or to a new temporary directory
out=${OUT:-$(mktemp -d)}
mkdir -p "$out"
export OMP_NUM_THREADS=1

# the kit's start-up settings, as kisa_gmid.spice.run writes them
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/.spiceinit"

# A job is deck:corner:temperature. The deck shift_fine is shift.sp for 20 s with half the
# step ceiling and reltol 1e-6, a second simulation of the start of each trajectory. The gate-biased
# decks take two more fields, deck:corner:temperature:vsg:seconds, and biased_fine is biased.sp with
# half the step ceiling and reltol 1e-6. Their step bound is 1.2 times the points of the full ceiling.
run() {
    deck=$(echo "$1" | cut -d: -f1)
    corner=$(echo "$1" | cut -d: -f2)
    temperature=$(echo "$1" | cut -d: -f3)
    name=$(echo "$1" | tr : _)
    case $deck in
        shift|element|leak|transfer)
            sed -e "s/^\(\.lib .*\) tt\$/\1 $corner/" -e "s/^\.temp .*/.temp $temperature/" \
                "$here/$deck.sp" > "$out/$name.sp"
            ;;
        shift_fine)
            sed -e "s/^\(\.lib .*\) tt\$/\1 $corner/" -e "s/^\.temp .*/.temp $temperature/" \
                -e "s/reltol=1e-5/reltol=1e-6/" -e "s/^let stop_time = 200\$/let stop_time = 20/" \
                -e "s/^tran 100u \(.*\) 0 100u uic\$/tran 50u \1 0 50u uic/" \
                "$here/shift.sp" > "$out/$name.sp"
            ;;
        biased|biased_fine)
            vsg=$(echo "$1" | cut -d: -f4)
            seconds=$(echo "$1" | cut -d: -f5)
            if [ -z "$vsg" ] || [ -z "$seconds" ]; then
                echo "job $1 needs deck:corner:temperature:vsg:seconds" >&2
                return 1
            fi
            if [ "$deck" = biased ]; then
                step=100u
                steps=$(awk -v s="$seconds" 'BEGIN { printf "%d", s * 12000 + 1000 }')
                reltol=1e-5
            else
                step=50u
                steps=$(awk -v s="$seconds" 'BEGIN { printf "%d", s * 24000 + 1000 }')
                reltol=1e-6
            fi
            sed -e "s/^\(\.lib .*\) tt\$/\1 $corner/" -e "s/^\.temp .*/.temp $temperature/" \
                -e "s/^\.param vsg=.*/.param vsg=$vsg/" -e "s/reltol=1e-5/reltol=$reltol/" \
                -e "s/^let stop_time = .*/let stop_time = $seconds/" -e "s/^stop after .*/stop after $steps/" \
                -e "s/^tran 100u \(.*\) 0 100u uic\$/tran $step \1 0 $step uic/" \
                "$here/biased.sp" > "$out/$name.sp"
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
    # with the first three rows of each table of the fourier command
    grep -E '^(figure|trajectory|Transient|Fourier) |^ [123] +[0-9]' "$out/$name.log" | sed "s/^/$name /" > "$out/$name.figures" || true
}

jobs=${*:-"element:tt:27 element:ff:100 leak:ff:100 transfer:ff:100 shift_fine:tt:27 shift_fine:ff:100 shift:tt:27 shift:ff:100 shift:ss:0
biased:tt:27:0.2:200 biased:ss:0:0.3:200 biased:tt:27:0.3:20 biased:ff:100:0.3:1 biased:ff:100:0.25:1
biased_fine:tt:27:0.3:2 biased_fine:ff:100:0.3:1"}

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

for job in $jobs; do
    cat "$out/$(echo "$job" | tr : _).figures"
done
echo "logs in $out"
