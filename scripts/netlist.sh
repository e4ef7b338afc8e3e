#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUT" >&2
    exit 2
fi
cell=$1
out=$2

: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"

root=$(cd "$(dirname "$0")/.." && pwd)
schematic=$root/xschem/$cell.sch
if [ ! -f "$schematic" ]; then
    echo "netlist.sh: no schematic $schematic" >&2
    exit 1
fi

# Output location
mkdir -p "$(dirname "$out")"
out_dir=$(cd "$(dirname "$out")" && pwd)
out_name=$(basename "$out")
out=$out_dir/$out_name
rm -f "$out"

# A failed run must not leave a netlist behind, or make would take it as up to date.
fail() {
    echo "netlist.sh: $1" >&2
    rm -f "$out"
    exit 1
}

# xschem user folder
mkdir -p "$HOME/.xschem"

# Top level as a subcircuit. We leave lvs_netlist off, so each kit device keeps its
# ordinary X... line with the model name, as the extracted netlist has it.
# Option -r keeps xschem from closing stdout and stderr, so its messages reach the log.
log=$(mktemp)
trap 'rm -f "$log"' EXIT
if ! xschem -r -n -s -q -x \
        --rcfile "$root/xschem/xschemrc" \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$out_dir" -N "$out_name" \
        "$schematic" >"$log" 2>&1; then
    cat "$log" >&2
    fail "xschem failed on $cell"
fi

# xschem exits 0 when an rc file stops halfway, so we also read its log.
if grep -q 'Tcl_AppInit() error\|Symbol not found' "$log"; then
    cat "$log" >&2
    fail "xschem reported errors on $cell"
fi

# Result check
[ -s "$out" ] || fail "xschem wrote no netlist for $cell"
grep -q "^\.subckt $cell\b" "$out" || fail "$out has no .subckt $cell"

# xschem writes an empty subcircuit, and exits 0, when it cannot read the schematic.
devices=$(grep -cv '^\s*$\|^\*\|^\.subckt\|^\.ends' "$out" || true)
[ "$devices" -gt 0 ] || fail "$out holds no devices"

# Generated subcircuits
# A symbol whose spice_sym_def includes a file from build/netlist, such as rom_array's, leaves
# an .include line here. The LVS tool reads only this file, so the line gives way to the file.
netlist_dir=$(realpath -m "$root/build/netlist")
include_line="^[[:space:]]*\\.[iI][nN][cC][lL][uU][dD][eE][[:space:]]+[\"']?([^\"'[:space:]]+)"
expanded=$(mktemp)
trap 'rm -f "$log" "$expanded"' EXIT
while IFS= read -r line || [ -n "$line" ]; do
    if [[ $line =~ $include_line ]]; then
        included=${BASH_REMATCH[1]}
        case $included in
            /*) ;;
            *) included=$out_dir/$included ;;
        esac
        included=$(realpath -m "$included")
        if [[ $included == "$netlist_dir"/* ]]; then
            [ -f "$included" ] || fail "$cell includes $included, which does not exist"
            sed -e '$a\' "$included" >>"$expanded"
            continue
        fi
    fi
    printf '%s\n' "$line" >>"$expanded"
done <"$out"
cat "$expanded" >"$out"
