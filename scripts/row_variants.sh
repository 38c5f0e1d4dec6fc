#!/usr/bin/env bash
# LVS and DRC of the arrays at other finger counts than the committed sizing, one signoff run each,
# and the kit's KLayout LVS deck as well; VARIANT_TOP=no leaves out the top cell and
# VARIANT_DECK=no the kit's deck.
# usage: scripts/row_variants.sh KIT "CELL..." SIZING...   (the Makefile passes its ARRAYS)
set -euo pipefail
if [ $# -lt 3 ]; then
    echo "usage: scripts/row_variants.sh KIT \"CELL...\" SIZING..." >&2
    exit 2
fi
kit=$1
cell_names=$2
read -r -a cells <<< "$cell_names"
shift 2
if [ ${#cells[@]} -eq 0 ] || [[ "${cells[*]}" == *.toml* ]]; then
    echo "row_variants: no cell list before the sizings, got '$cell_names'" >&2
    exit 2
fi
python=${PYTHON_EXE:-/opt/eda/bin/python3}
cell_list=$(printf '"%s", ' "${cells[@]}")
cell_pattern=$(IFS='|'; echo "${cells[*]}")
status=0
for sizing in "$@"; do
    name=$(basename "$sizing" .toml)
    dir=build/variants/$kit/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    # with a floorplan the top cell is drawn too, unless VARIANT_TOP=no; its subcircuit places the
    # rows whatever their counts
    floorplan=designs/$kit/floorplan.toml
    top=()
    if [ -f "$floorplan" ] && [ "${VARIANT_TOP:-yes}" != no ]; then
        top=(ota)
        cp "designs/$kit/ota.spice" "designs/$kit/ota.cdl" "$dir/"
    fi
    target/release/temvc tile --kit "$kit" --sizing "$sizing" --out "$dir/gds" --lef-out "$dir/lef" \
        ${top:+--floorplan "$floorplan"} > "$dir/tile.out"
    "$python" designs/rows_spice.py "$kit" "$dir" "$sizing"
    cat > "$dir/variant.toml" <<CONFIG
include = "signoff/ota_$kit.limits.toml"
name = "variant_${kit}_$name"

[library]
cells = [${cell_list%, }]
layout = "$dir/gds/{cell}.gds"
schematic = "$dir/{cell}.spice"
CONFIG
    if [ ${#top[@]} -gt 0 ]; then
        cat >> "$dir/variant.toml" <<CONFIG

[[cell]]
name = "ota"
layout = "$dir/gds/ota.gds"
schematic = "$dir/ota.spice"
CONFIG
    fi
    echo "== $sizing"
    grep -E "^($cell_pattern): [a-zA-Z]|^ota: " "$dir/tile.out"
    # signoff exits 1 when drc or lvs fails
    if ! signoff run "$dir/variant.toml" --only drc,lvs -v | tee "$dir/signoff.out" | grep -E "pass |fail |SIGNOFF"; then
        status=1
    fi
    if [ "${VARIANT_DECK:-yes}" != no ] && ! "$python" checks/lvs_klayout.py --kit "$kit" --gds-dir "$dir/gds" --cdl-dir "$dir" \
            --run-dir "$dir/lvs_klayout" "${cells[@]}" "${top[@]}"; then
        status=1
    fi
done
exit $status
