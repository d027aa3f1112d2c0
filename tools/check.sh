#!/usr/bin/env bash
# sign-off of every configuration, the script tests and the open items
set -uo pipefail
cd "$(dirname "$0")/.."

export PYTHONDONTWRITEBYTECODE=1
status=0
mkdir -p build/ci

for config in signoff/*.toml; do
    case "$config" in
        *.limits.toml) continue ;;
    esac
    log="build/ci/$(basename "$config" .toml).log"
    echo "== signoff run $config"
    signoff run "$config" 2>&1 | tee "$log"
    verdict="$(tail -n 1 "$log")"
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "check: $config ended with: $verdict" >&2; status=1 ;;
    esac
done

echo "== tests"
python3 -m pytest -q -p no:cacheprovider tests || status=1

echo "== open items (signoff/pending)"
cat signoff/pending || status=1

exit "$status"
