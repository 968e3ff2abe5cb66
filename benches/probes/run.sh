#!/usr/bin/env bash
# ======================================================================
# run.sh
# Runs the probe decks in ngspice
# ======================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/probes
spiceinit=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.tech/ngspice/.spiceinit

export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------
# One deck at one point
# ----------------------------------------------------------------------
# run_deck NAME DECK [CORNER TEMP VDD]
run_deck() {
    local name=$1 deck=$2 corner=${3:-} temp=${4:-} vdd=${5:-}
    local dir=$out/$name

    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    echo "set num_threads=1" >> "$dir/.spiceinit"

    if [ -n "$corner" ]; then
        sed -e "s/^\.lib cornerMOSlv\.lib mos_[a-z]*$/.lib cornerMOSlv.lib mos_$corner/" \
            -e "s/^\.temp .*/.temp $temp/" \
            -e "s/^\.param vdd = .*/.param vdd = $vdd/" \
            "$here/$deck" > "$dir/$deck"
        grep -qx ".lib cornerMOSlv.lib mos_$corner" "$dir/$deck" || fail "$name: corner not set"
        grep -qx ".temp $temp" "$dir/$deck" || fail "$name: temperature not set"
        grep -qx ".param vdd = $vdd" "$dir/$deck" || fail "$name: supply not set"
    else
        cp "$here/$deck" "$dir/$deck"
    fi

    (cd "$dir" && ngspice -b "$deck" > ngspice.log 2>&1) || fail "$name: ngspice exited with an error"

    # ngspice can exit 0 after a failed measure, so the log is checked too
    if grep -qiE 'error|failed|fatal' "$dir/ngspice.log"; then
        grep -iE 'error|failed|fatal' "$dir/ngspice.log" >&2
        fail "$name: see $dir/ngspice.log"
    fi
    grep -E '^[a-z0-9_]+_(pct|mv|ns) *=' "$dir/ngspice.log" > "$dir/figures.txt" \
        || fail "$name: no figures printed"

    echo "== $name"
    cat "$dir/figures.txt"
}

# ----------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------
run_deck case1_c2rn_tt_1p20V_25C   review2_case1_c2rn.sp
run_deck case2_c24_tt_1p20V_25C    review2_case2_c24.sp
run_deck case2_c24_ss_0p81V_m40C   review2_case2_c24.sp   ss  -40  0.81

for corner in ss sf fs; do
    run_deck "case3_c2pd_${corner}_0p81V_m40C" review2_case3_c2pd.sp "$corner" -40 0.81
    run_deck "case3_c2pd_${corner}_0p81V_125C" review2_case3_c2pd.sp "$corner" 125 0.81
done
