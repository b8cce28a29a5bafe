#!/bin/sh
# OTA benches for one attempt
# Usage: sweeps/noise/benches.sh OTA_FILE TAG [CORNERS]
# The attempt is copied over cells/ota.spice in a worktree on branch
# noise-scratch, so the clone's own cells/ never changes.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
ota=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
tag=$2
corners=${3:-"tt ss_cold ff_hot"}
tree=/tmp/noise_scratch
logs=/tmp/noise_runs/$tag

# make the scratch worktree
if [ ! -d "$tree" ]; then
    git -C "$root" worktree add -f -B noise-scratch "$tree" HEAD >/dev/null
fi
cp "$ota" "$tree/cells/ota.spice"
mkdir -p "$logs"

# run two benches at a time
cd "$tree"
for corner in $corners; do
    echo "progress: $tag at $corner"
    (signoff sim signoff/noniq.toml ota_gain --corner "$corner" --schematic > "$logs/ota_gain_$corner.log" 2>&1 || true) &
    (signoff sim signoff/noniq.toml loop --corner "$corner" --schematic > "$logs/loop_$corner.log" 2>&1 || true) &
    wait || true
    signoff sim signoff/noniq.toml boost --corner "$corner" --schematic > "$logs/boost_$corner.log" 2>&1 || true
done

# print the figures
for corner in $corners; do
    gain=$(grep -h "^ota_gain $corner:" "$logs/ota_gain_$corner.log" | tr ',' '\n' | grep -E "gain_min_db|gain_edge_db|idd_ota_ua" | tr -d ' ' | tr '\n' ' ')
    loop=$(grep -h "^loop $corner:" "$logs/loop_$corner.log" | tr ',' '\n' | grep -E "pm_deg" | tr -d ' ' | tr '\n' ' ')
    boost=$(grep -h "^boost $corner:" "$logs/boost_$corner.log" | tr ',' '\n' | grep -E "pm_n_deg|pm_p_deg" | tr -d ' ' | tr '\n' ' ')
    echo "$tag $corner: ${gain:-gain missing} ${loop:-loop missing} ${boost:-boost missing}"
done
