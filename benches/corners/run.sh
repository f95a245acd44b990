#!/usr/bin/env bash
# Off-corner runs
set -u
cd "$(dirname "$0")/../.."

config=benches/corners/corners.toml
out=build/corners
mkdir -p "$out"
corners=${CORNERS:-"sf_typ fs_typ ss_cold ff_hot sf_hot fs_cold fs_hot sf_cold tt_cold tt_hot"}
benches=${BENCHES:-"vco bias duty lock"}

# Run each bench once at each corner, one core
for corner in $corners; do
  for bench in $benches; do
    log="$out/$corner.$bench"
    if [ -e "$log.cpu" ]; then
      echo "corners: $corner $bench already run, skipped"
      continue
    fi
    extra=""
    [ "$bench" = duty ] && extra="--samples 20"
    echo "corners: $bench at $corner started $(date -u +%H:%M:%S)"
    /usr/bin/time -f "%U %S %e" -o "$log.time" \
      signoff sim "$config" "$bench" --corner "$corner" $extra -j 1 > "$log.log" 2>&1
    rc=$?

    # Keep the run folder, because the next run of the bench empties it
    rm -rf "$out/$corner.$bench.run"
    cp -r "build/signoff/sscg.sim.$bench" "$out/$corner.$bench.run" 2>/dev/null
    read -r user system wall < <(tail -n 1 "$log.time")
    cpu=$(python3 -c "print(f'{$user + $system:.1f}')")
    echo "$rc $cpu $wall" > "$log.cpu"
    echo "corners: $bench at $corner exit $rc, CPU $cpu s, wall $wall s"
  done
done
