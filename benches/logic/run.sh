#!/bin/bash
set -u

cd "$(dirname "$0")/../.." || exit 1
run=build/logic
mkdir -p "$run" || exit 1
rm -f "$run/tb_control.vvp" "$run/tb_control.log"

# COMPILE
if ! iverilog -g2012 -o "$run/tb_control.vvp" rtl/control.sv benches/logic/tb_control.sv; then
    echo "tb_control: compile failed" >&2
    exit 1
fi

# SIMULATE
# The bench stops itself by clock count, and $fatal gives a non-zero exit.
vvp -n "$run/tb_control.vvp" +vectors=tests/cases/control_vectors.txt > "$run/tb_control.log" 2>&1
status=$?
grep -vE '^(failures|unknowns) = ' "$run/tb_control.log" >&2
if [ "$status" -ne 0 ]; then
    echo "tb_control: simulation exited with $status" >&2
    exit 1
fi

# FIGURES
# Exactly one well-formed line of each must be there, or the bench did not finish.
for figure in failures unknowns; do
    lines=$(grep -cE "^$figure = [0-9]+\$" "$run/tb_control.log")
    if [ "$lines" -ne 1 ]; then
        echo "tb_control: no single '$figure' line in $run/tb_control.log" >&2
        exit 1
    fi
done
grep -E '^failures = [0-9]+$' "$run/tb_control.log"
grep -E '^unknowns = [0-9]+$' "$run/tb_control.log"
