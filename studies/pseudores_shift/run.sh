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
# step ceiling and reltol 1e-6, a second simulation of the start of each trajectory.
run() {
    deck=$(echo "$1" | cut -d: -f1)
    corner=$(echo "$1" | cut -d: -f2)
    temperature=$(echo "$1" | cut -d: -f3)
    name=${deck}_${corner}_${temperature}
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
    grep -E '^(figure|trajectory|Transient) ' "$out/$name.log" | sed "s/^/$name /" > "$out/$name.figures" || true
}

jobs=${*:-"element:tt:27 element:ff:100 leak:ff:100 transfer:ff:100 shift_fine:tt:27 shift_fine:ff:100 shift:tt:27 shift:ff:100 shift:ss:0"}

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
