#!/usr/bin/env bash
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
sim=$root/build/block/sim
mkdir -p "$sim"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$sim/.spiceinit"
# The copied deck includes the cell by a path relative to block/, so block/ joins the search path.
echo "setcs sourcepath = ( \$sourcepath $root/block )" >> "$sim/.spiceinit"
cp "$root/block/stscl_ring_tt.sp" "$sim/"

cd "$sim"
# the kit's .spiceinit finds models and OSDI files through PDK
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
if ! ngspice -b stscl_ring_tt.sp > ring.log 2>&1; then
    echo "ngspice failed, see $sim/ring.log" >&2
    exit 1
fi

for name in period_us stage_delay_us swing_v slope_v_per_us; do
    if ! grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" ring.log; then
        echo "$name missing from $sim/ring.log" >&2
        exit 1
    fi
done
grep -E '^(period_us|stage_delay_us|swing_v|slope_v_per_us) = ' ring.log
