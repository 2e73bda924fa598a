#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
models=${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/combined/sky130.lib.spice
deck=$here/rc_corners.sp
work=$(mktemp -d /tmp/rfc-rc-corners-XXXXXX)
trap 'rm -rf "$work"' EXIT

for file in "$models" "$deck"; do
    if [[ ! -s $file ]]; then
        echo "rc_corners: no file $file" >&2
        exit 1
    fi
done
command -v ngspice >/dev/null || { echo "rc_corners: ngspice is not on PATH" >&2; exit 1; }

# ngspice reads nothing from HOME
printf 'set num_threads=1\nset ng_nomodcheck\n' >"$work/.spiceinit"

# NOMINAL, LOW AND HIGH R/C CORNERS
# One run per corner, with the models loaded once. Each figure gets the corner's name.
figures="r_seg_0p5um_ohm r_seg_2um_ohm r_seg_5um_ohm c_mim_ff c_mim_ff_per_um2"
status=0
for corner in tt ll hh; do
    {
        head -n 1 "$deck"
        echo ".lib $models $corner"
        echo ".temp 27"
        tail -n +2 "$deck"
    } >"$work/$corner.sp"
    (cd "$work" && HOME=$work SPICE_USERINIT_DIR=$work OMP_NUM_THREADS=1 timeout 120 ngspice -b "$corner.sp") \
        >"$work/$corner.log" 2>&1
    run=$?
    bad=$(grep -m 1 -iE '^[[:space:]]*(error|fatal)|unable to open|no such|aborted' "$work/$corner.log")
    if [[ $run -ne 0 || -n $bad ]]; then
        echo "rc_corners: $corner: ngspice exit $run${bad:+, $bad}" >&2
        status=1
        continue
    fi
    for name in $figures; do
        value=$(awk -v name="$name" '
            $1 == name && $2 == "=" { n++; value = $3 }
            END {
                if (n == 1 && value ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ && value + 0 > 0) print value
            }' "$work/$corner.log")
        if [[ -z $value ]]; then
            echo "rc_corners: $corner: no single positive $name" >&2
            status=1
            continue
        fi
        echo "${name}_$corner = $value"
    done
done
exit $status
