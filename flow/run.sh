#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
design=sky130hd/control/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
    || fail "PDK_ROOT does not hold the sky130_fd_sc_hd Liberty files"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# The flow's scripts call python3 and need PyYAML, which the project's venv does not have.
# Without it the flow's defaults silently go missing, so a Python that has it goes first on
# the flow's PATH.
flow_python=""
for candidate in "${PYTHON_EXE:-}" /usr/bin/python3; do
    if [ -n "$candidate" ] && "$candidate" -c "import yaml" 2>/dev/null; then
        flow_python=$candidate
        break
    fi
done
[ -n "$flow_python" ] || fail "no Python with PyYAML for the flow's scripts (tried \$PYTHON_EXE and /usr/bin/python3)"

# FLOW
rm -rf "$work"
mkdir -p "$work/bin"
ln -s "$flow_python" "$work/bin/python3"
if ! (cd "$work" && PATH="$work/bin:$PATH" make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PYTHON_EXE="$flow_python" finish) \
        >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the OpenROAD flow failed, see build/flow/flow.log"
fi

# RESULTS
python3 flow/report.py "$work/reports/$design" "$work/logs/$design"
