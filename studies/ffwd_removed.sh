#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# ffwd_removed.sh  load step with and without the feed-forward path
# ------------------------------------------------------------------------------
# Both runs use the schematic, because the patch cannot reach the extracted
# core. Run from the project's root; it works in build/studies.
set -euo pipefail
cd "$(dirname "$0")/.."
work=build/studies/ffwd_removed
rm -rf "$work"
mkdir -p "$work"
git ls-files -z | xargs -0 -I{} cp --parents {} "$work"
cp -r .venv "$work/" 2>/dev/null || true
(cd "$work" && patch -p1 --quiet < studies/ffwd_removed.patch)

for side in with without; do
    if [ "$side" = with ]; then dir=.; else dir=$work; fi
    echo "== $side the feed-forward path"
    # signoff's exit follows the rows, which the run without the path misses
    # by design, so the figures are read from its output instead.
    (cd "$dir" && signoff sim signoff/guestrail.toml loadstep --schematic --samples 0 || true) | grep '^loadstep'
done
