#!/bin/sh
# Noise and bench figures of every attempt
# Usage: sweeps/noise/run_all.sh [ATTEMPT ...]   (default: first cut and every attempt)
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
out=/tmp/noise_runs
mkdir -p "$out"
attempts=${*:-"first_cut 1 2 3 3b 3c 3d"}

for attempt in $attempts; do
    if [ "$attempt" = first_cut ]; then
        file=cells/ota.spice
    else
        file=sweeps/noise/ota_attempt$attempt.spice
    fi

    # noise and the model's count figures at tt
    echo "progress: attempt $attempt, noise"
    python3 sweeps/noise/ota_noise.py "$file" --sweep --json "$out/noise_$attempt.json" \
        > "$out/noise_$attempt.txt"
    grep -v "^progress" "$out/noise_$attempt.txt" | sed "s/^/$attempt: /"

    # the OTA's other rows at three corners
    sweeps/noise/benches.sh "$file" "attempt_$attempt" | grep -v "^progress"
done
