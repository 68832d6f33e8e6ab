#!/usr/bin/env bash
# Times one ngspice process of each budget deck on the extracted FA_MIRROR, in its own run folder.
set -euo pipefail
cd "$(dirname "$0")/../.."
signoff extract signoff/tunedslice.toml FA_MIRROR --to build/budget/extracted >/dev/null
for deck in load_models tran8; do
    folder=build/budget/$deck
    rm -rf "$folder" && mkdir -p "$folder"
    cp bench/spiceinit "$folder/.spiceinit"
    cp "bench/budget/$deck.sp" "$folder/"
    (cd "$folder" && /usr/bin/time -f "$deck: %e s wall, %U s user" -o time.txt ngspice -b "$deck.sp" > ngspice.log 2>&1)
    if grep -qi "^error" "$folder/ngspice.log"; then
        echo "$deck: ngspice reported an error, see $folder/ngspice.log" >&2
        exit 1
    fi
    cat "$folder/time.txt"
done
