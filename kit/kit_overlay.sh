#!/usr/bin/env bash
# ============================================================================
# kit_overlay.sh   installed kit with the varactor diode update
# ============================================================================
# Usage: kit_overlay.sh INSTALLED_PDK_ROOT OVERLAY_PDK_ROOT PATCH

set -euo pipefail

installed=$1
overlay=$2
patch_file=$(realpath "$3")
kit=ihp-sg13g2
models=libs.tech/ngspice/models
replaced=(sg13g2_svaricaphv_mod.lib sg13g2_svaricaphv_mod_mismatch.lib)

[ -d "$installed/$kit/$models" ] || { echo "error: no $kit models under $installed" >&2; exit 1; }

# form of the dsubw card in each file
state() {
    local card
    card=$(grep -E '^\.model dsubw d ' "$1") || { echo missing; return; }
    case "$card" in
        *" vj = 0.3357 "*) echo fixed ;;
        *" vj = 0.1 "*)    echo old ;;
        *)                 echo unknown ;;
    esac
}

forms=()
for name in "${replaced[@]}"; do
    forms+=("$(state "$installed/$kit/$models/$name")")
done
form=${forms[0]}
for other in "${forms[@]}"; do
    if [ "$other" != "$form" ] || [ "$form" = unknown ] || [ "$form" = missing ]; then
        echo "error: the installed dsubw cards are neither the kit's old form (vj = 0.1)" \
             "nor the fixed one (vj = 0.3357): ${forms[*]}" >&2
        exit 1
    fi
done

# Every entry is a link into the installed kit, except the folders on the
# way to the two model files, which are real so that the files can differ.
link_tree() {
    local source=$1 target=$2 descend=$3
    local first=${descend%%/*} rest="" entry
    [[ $descend == */* ]] && rest=${descend#*/}
    mkdir -p "$target"
    while IFS= read -r -d '' entry; do
        if [ -n "$descend" ] && [ "$(basename "$entry")" = "$first" ]; then
            link_tree "$entry" "$target/$first" "$rest"
        else
            ln -s "$entry" "$target/$(basename "$entry")"
        fi
    done < <(find "$source" -mindepth 1 -maxdepth 1 -print0)
}

rm -rf "$overlay"
link_tree "$installed/$kit" "$overlay/$kit" "$models"

# old form: the links are replaced by patched copies; fixed form: the links
# to the installed files stay
if [ "$form" = old ]; then
    for name in "${replaced[@]}"; do
        rm "$overlay/$kit/$models/$name"
        cp "$installed/$kit/$models/$name" "$overlay/$kit/$models/$name"
    done
    patch --quiet --no-backup-if-mismatch -d "$overlay/$kit" -p1 < "$patch_file"
    echo "kit overlay: $overlay/$kit with the svaricap dsubw card at vj = 0.3357"
else
    echo "kit overlay: $overlay/$kit links the installed kit, which carries the fix"
fi
