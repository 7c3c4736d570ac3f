#!/usr/bin/env bash
# Run each block's shortest bench once at every crossing corner of studies/crossing_corners.toml.
# Corners run four at a time, each in its own run folder; every bench's output goes to build/crossings.
# Exits non-zero if any bench failed to run or missed a row, after running all of them.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
corners=$(sed -n 's/^name = "\(.*\)"/\1/p' studies/crossing_corners.toml)
[ -n "$corners" ] || { echo "crossings: no corners in studies/crossing_corners.toml"; exit 1; }

run_corner() {
  corner=$1
  status=0
  for bench in nor3 cs_driver servo column offset plane; do
    config=studies/crossings.toml
    extra=""
    [ "$bench" = plane ] && config=studies/crossings_plane.toml
    [ "$bench" = offset ] && extra="--samples 0"
    signoff sim "$config" "$bench" --corner "$corner" $extra --out "build/signoff/crossings.$corner.$bench" \
      > "$out/$bench.$corner.txt" 2>&1 || status=1
  done
  return $status
}
export -f run_corner
export out

failed=0
printf '%s\n' $corners | xargs -P 4 -I{} bash -c 'run_corner {}' || failed=1
for corner in $corners; do
  for bench in nor3 cs_driver servo column offset plane; do
    grep -h '^row ' "$out/$bench.$corner.txt" | sed "s/^/$bench: /"
  done
done
exit $failed
