#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"

# The templates include the netlists of signoff extract, so each cell's symbol is
# made a primitive here, as CACE does for the datasheet's own cell. Otherwise
# xschem would write the cell's schematic into the testbench netlist as well.
symbols=build/cace/symbols
mkdir -p "$symbols"
for symbol in xschem/*.sym; do
    sed 's/^K {type=subcircuit/K {type=primitive/' "$symbol" >"$symbols/$(basename "$symbol")"
done

# The kit's xschemrc appends this folder to its library path.
export XSCHEM_USER_LIBRARY_PATH=$root/$symbols
export PDK=ihp-sg13g2
mkdir -p "$HOME/.xschem"

exec .venv/bin/cace cace/wien_bridge.yaml --source schematic --run-path build/cace/runs \
    --no-progress-bar "$@"
