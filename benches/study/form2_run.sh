#!/bin/sh
# Form 2 study at one corner: benches/study/form2_run.sh CORNER [RUN_FOLDER]
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:?usage: form2_run.sh CORNER [RUN_FOLDER]}
run=${2:-/tmp/form2_$corner}
mkdir -p "$run" "$HOME/.xschem"
cd "$root"

# the corner's model header and start-up file, taken from a signoff run
signoff sim signoff/ramvsum.toml stability --corner "$corner" --samples 0 --out "$run/header" > "$run/header.log" 2>&1
sed -n '1,/^\.include cells\.spice/p' "$run/header/spec/stability/$corner/run.sp" | grep -v '^\.include cells\.spice' > "$run/corner.spice"
cp "$run/header/spice/.spiceinit" "$run/.spiceinit"

# new leaves from their schematics
for cell in sign_in quad_rc2; do
    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$run" -N "$cell.spice" "xschem/$cell.sch" > "$run/$cell.xschem.log" 2>&1
    test -s "$run/$cell.spice"
    if grep -nE '\bnet[0-9]+\b' "$run/$cell.spice"; then echo "$cell: a device pin reaches no label"; exit 1; fi
done

ln -sfn "$root/build" "$run/build"
cp benches/study/form2_circuit.sp benches/study/form2_tb.sp benches/study/form2_p1db.sp "$run/"
cd "$run"
ngspice -b form2_tb.sp > form2_tb.log 2>&1
ngspice -b form2_p1db.sp > form2_p1db.log 2>&1

# a run that printed an error is not a result
if grep -iE '^error|no such vector|singular|timestep too small' form2_tb.log form2_p1db.log; then exit 1; fi
grep -h '^form2_' form2_tb.log form2_p1db.log
