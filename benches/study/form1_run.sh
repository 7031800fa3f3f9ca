#!/bin/sh
# Form 1 study at one corner: benches/study/form1_run.sh CORNER [RUN_FOLDER]
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:?usage: form1_run.sh CORNER [RUN_FOLDER]}
run=${2:-/tmp/form1_$corner}
mkdir -p "$run/net" "$HOME/.xschem"
cd "$root"
vdd=$(case "$corner" in tt) echo 1.8 ;; ff_cold) echo 1.89 ;; *) echo 1.71 ;; esac)

# the corner's model header and start-up file, taken from a signoff run
signoff sim signoff/ramvsum.toml stability --corner "$corner" --samples 0 --out "$run/header" > "$run/header.log" 2>&1
sed -n '1,/^\.include cells\.spice/p' "$run/header/spec/stability/$corner/run.sp" | grep -v '^\.include cells\.spice' > "$run/header.spice"
cp "$run/header/spice/.spiceinit" "$run/.spiceinit"

# new leaves from their schematics
for cell in vga3 sum_load2 out4q; do
    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$run/net" -N "$cell.spice" "xschem/$cell.sch" > "$run/$cell.xschem.log" 2>&1
    test -s "$run/net/$cell.spice"
    if grep -nE '\bnet[0-9]+\b' "$run/net/$cell.spice"; then echo "$cell: a device pin reaches no label"; exit 1; fi
done

ln -sfn "$root/build" "$run/build"
cp benches/study/form1_circuit.sp benches/study/form1_tb.sp benches/study/form1_p1db.sp "$run/"
cd "$run"
# stderr apart: ngspice's gmin notes inside a printed table break the report
ngspice -b form1_tb.sp > log.txt 2> err.txt
ngspice -b form1_p1db.sp > p1db_log.txt 2>&1
python3 "$root/benches/study/form1_report.py" log.txt "$vdd"
python3 "$root/benches/study/form1_p1db.py" .
