#!/bin/bash
# Runs the input DC path study deck at tt, ss and ff into a scratch folder and prints its measurements.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cp "$here"/input_dc_path_parts.sp "$work/"
python3 - "$work/cin200.sp" <<'PY'
import sys
lines = [f"xcin_{side}{k} {pin} {node} cap_cmim w=25.82u l=25.82u"
         for side, pin, node in (("n", "in", "neg"), ("p", "ref", "pos")) for k in range(1, 201)]
open(sys.argv[1], "w").write("\n".join(lines) + "\n")
PY
for corner in tt:27:1.2:typ:typ ss:0:1.08:wcs:wcs ff:70:1.32:bcs:bcs; do
    IFS=: read -r process temp vdd res cap <<< "$corner"
    printf '.lib %s/cornerMOSlv.lib mos_%s\n.lib %s/cornerCAP.lib cap_%s\n.lib %s/cornerRES.lib res_%s\n' \
        "$models" "$process" "$models" "$cap" "$models" "$res" > "$work/hdr_$process.sp"
    sed -e "s/CORNER/$process/g; s/TEMP/$temp/; s/VDD/$vdd/g; s/TSTOP/4/g" \
        -e "s#\.\./\.\./\.\./cells/#$here/../../../cells/#g" \
        "$here/input_dc_path.sp" > "$work/study_$process.sp"
    sed -e "s/CORNER/$process/g; s/TEMP/$temp/" "$here/input_dc_path_elements.sp" > "$work/elements_$process.sp"
    (cd "$work" && PDK=ihp-sg13g2 ngspice -b "elements_$process.sp" > "elements_$process.log" 2>&1) &
    (cd "$work" && PDK=ihp-sg13g2 ngspice -b "study_$process.sp" > "study_$process.log" 2>&1) &
done
wait
for process in tt ss ff; do
    echo "== $process"
    grep -E '^(g_wide|g_narrow|g_own|g_rint|leak_rint) ' "$work/elements_$process.log" || { echo "no figures in $work/elements_$process.log"; exit 1; }
    grep -E '^[a-z0-9_]+ +=' "$work/study_$process.log" || { echo "no measurements in $work/study_$process.log"; exit 1; }
done
