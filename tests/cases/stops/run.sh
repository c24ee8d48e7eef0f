#!/usr/bin/env bash
# ==============================================================================
# run.sh               counts "timestep too small" stops of the one-shot alone
# ==============================================================================
# usage: tests/cases/stops/run.sh DECK [MAXSTEP]
# Runs DECK (oneshot_psp.sp or oneshot_bsim4.sp) at sixteen trigger
# frequencies, 700 kHz to 1.09 MHz, JOBS runs at once (4 unless set), in
# build/stops/DECK, and prints how many stopped and the largest timepoint
# count. Not run by CI: it reproduces Design Failure Notes 4.1.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
deck=$1
maxstep=${2:-250n}
[ -f "$here/$deck" ] || { echo "no deck $deck" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "missing kit: PDK_ROOT/ihp-sg13g2" >&2; exit 1; }
run="$here/../../../build/stops/${deck%.sp}_$maxstep"
rm -rf "$run" && mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
for k in $(seq 0 15); do
  fr=$(python3 -c "print(700e3 * (1 + 0.037 * $k))")
  sed -e "s/fr=700k/fr=$fr/" -e "s/^tran 1n 30u 0 250n$/tran 1n 30u 0 $maxstep/" \
      -e "s#\.\./\.\./\.\./\.\./cells#$here/../../../cells#" "$here/$deck" > "$run/run_$k.sp"
done
cd "$run"
seq 0 15 | xargs -P "${JOBS:-4}" -I{} sh -c \
  'PDK=ihp-sg13g2 timeout 900 ngspice -b run_{}.sp > run_{}.log 2>&1 || true'
stops=$( (grep -l 'Timestep too small' run_*.log || true) | wc -l)
unfinished=$( (grep -L 'Transient timepoints' run_*.log || true) | wc -l)
largest=$(grep -h 'Transient timepoints' run_*.log | awk '{print $4}' | sort -n | tail -1)
echo "$deck at a $maxstep maximum step: $stops of 16 stopped, $unfinished unfinished, largest run $largest timepoints"
