#!/usr/bin/env bash
# Off-corner runs
set -u
cd "$(dirname "$0")/../.."

config=benches/corners/corners.toml
out=build/corners
mkdir -p "$out"
corners=${CORNERS:-"sf_typ fs_typ ss_cold ff_hot sf_hot fs_cold fs_hot sf_cold tt_cold tt_hot"}
benches=${BENCHES:-"vco bias duty lock"}
jobs=${JOBS:-1}

# Run one bench at one corner in its own folder, one core
run_one() {
  corner=$1
  bench=$2
  log="$out/$corner.$bench"
  if [ -e "$log.cpu" ]; then
    echo "corners: $corner $bench already run, skipped"
    return
  fi
  extra=""
  [ "$bench" = duty ] && extra="--samples 20"
  echo "corners: $bench at $corner started $(date -u +%H:%M:%S)"
  /usr/bin/time -f "%U %S %e" -o "$log.time" \
    signoff sim "$config" "$bench" --corner "$corner" $extra -j 1 --out "$log.run" > "$log.log" 2>&1
  rc=$?
  read -r user system wall < <(tail -n 1 "$log.time")
  cpu=$(python3 -c "print(f'{$user + $system:.1f}')")
  echo "$rc $cpu $wall" > "$log.cpu"
  echo "corners: $bench at $corner exit $rc, CPU $cpu s, wall $wall s"
}
export -f run_one
export config out

# Run every pair, JOBS at a time
for corner in $corners; do
  for bench in $benches; do
    echo "$corner $bench"
  done
done | xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"'
