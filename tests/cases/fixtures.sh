#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# tests/cases/fixtures.sh
# Rewrites the ngspice waveform fixtures of the measure tests
# ------------------------------------------------------------------------------
# Usage, from the repository root: tests/cases/fixtures.sh
set -euo pipefail
cd "$(dirname "$0")"
cases=$PWD
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2

for deck in stress_bench power_bench; do
    folder=../../build/fixtures/$deck
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$kit/libs.tech/ngspice/.spiceinit" "$folder/"
    sed -i '1i set num_threads=1' "$folder/.spiceinit"
    cp "$deck.sp" "$folder/"
    if [ "$deck" = stress_bench ]; then cp stress_cells.spice "$folder/"; fi
    (cd "$folder" && PDK=ihp-sg13g2 ngspice -b "$deck.sp" > "$deck.log" 2>&1)
    if grep -qiE "^error|failed" "$folder/$deck.log" || [ ! -s "$folder/$deck.data" ]; then
        echo "ngspice failed on $deck, see $folder/$deck.log" >&2
        exit 1
    fi
    cp "$folder/$deck.data" "$cases/"
done
