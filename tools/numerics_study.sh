#!/usr/bin/env bash
# Convergence study of the whole-macro transient [R14]: the pattern bench at one point, run with
# several maximum steps and integration methods, each in its own copy of the project under
# build/numerics/. Not part of CI (each run takes minutes); the results are recorded in
# doc/numerics.md with the commit they ran on.
#   tools/numerics_study.sh CORNER VDD TEMP VARIANT...
# The copies are of the commit in NUMERICS_REV (default HEAD), not of the working tree.
# A VARIANT is STEP:METHOD:BYPASS[:OPTIONS], for example 50n:trap:1 or 10n:gear:0, or
# 100n:trap:1:rshunt=1e12 (OPTIONS: more ngspice options, comma-separated).
set -euo pipefail
top=$(git rev-parse --show-toplevel)
cd "$top"
[ $# -ge 4 ] || { echo "usage: $0 CORNER VDD TEMP STEP:METHOD:BYPASS..." >&2; exit 2; }
corner=$1 vdd=$2 temp=$3; shift 3
for variant in "$@"; do
  IFS=: read -r step method bypass extra <<<"$variant"
  case "$method" in trap|gear) ;; *) echo "numerics_study: method $method is not trap or gear" >&2; exit 2;; esac
  case "$bypass" in 0|1) ;; *) echo "numerics_study: bypass $bypass is not 0 or 1" >&2; exit 2;; esac
  [[ "$step" =~ ^[0-9]+n$ ]] || { echo "numerics_study: step $step is not like 10n" >&2; exit 2; }
  name="${corner}_${vdd}_${temp}_${step}_${method}_b${bypass}${extra:+_${extra//[=,]/_}}"
  copy="build/numerics/$name"
  rm -rf "$copy"; mkdir -p "$copy"
  git archive "${NUMERICS_REV:-HEAD}" | tar -x -C "$copy"
  if grep -q '^\.tran 10n ' "$copy/benches/pattern.sp"; then
    # the pattern deck holds its own analysis line: its last field is the maximum step
    sed -i "s/^\(\.tran 10n [0-9.]*u 0 \)[0-9]*n$/\1$step/" "$copy/benches/pattern.sp"
    grep -q "^\.tran 10n [0-9.]*u 0 $step$" "$copy/benches/pattern.sp" || { echo "numerics_study: the step not set in the copy's benches/pattern.sp" >&2; exit 1; }
  else
    # older commits: una/ wrote the analysis line from MAX_STEP
    step_file="$copy/una/pattern.py"; grep -q '^MAX_STEP = "' "$step_file" || step_file="$copy/una/benches.py"
    sed -i "s/^MAX_STEP = \"[0-9]*n\"/MAX_STEP = \"$step\"/" "$step_file"
    grep -q "^MAX_STEP = \"$step\"" "$step_file" || { echo "numerics_study: MAX_STEP not set in the copy" >&2; exit 1; }
  fi
  # a fine step takes longer than the benches' guard against a hung run: give the copy 60 minutes
  minutes_file="$copy/una/bench_common.py"; [ -f "$minutes_file" ] || minutes_file="$copy/una/benches.py"
  sed -i "s/^MINUTES = 30.0 /MINUTES = 60.0 /" "$minutes_file"
  grep -q "^MINUTES = 60.0 " "$minutes_file" || { echo "numerics_study: MINUTES not set in the copy" >&2; exit 1; }
  sed -i "s/^minutes = 40$/minutes = 70/" "$copy/signoff/una_sram.toml"
  sed -i "s/^options = \"reltol=1e-3 bypass=[01] klu[^\"]*\"/options = \"reltol=1e-3 bypass=$bypass klu method=$method${extra:+ ${extra//,/ }}\"/" "$copy/signoff/una_sram.toml"
  grep -q "method=$method" "$copy/signoff/una_sram.toml" || { echo "numerics_study: options not set in the copy" >&2; exit 1; }
  ( cd "$copy" && make column-layout > layout.out 2>&1 && start=$(date +%s) \
    && { signoff sim signoff/una_sram.toml pattern --corner "$corner" --at vdd="$vdd" --at temp="$temp" > sim.out 2>&1; echo "exit $?" >> sim.out; } \
    && echo "wall_s $(( $(date +%s) - start ))" >> sim.out ) &
done
wait
for variant in "$@"; do
  IFS=: read -r step method bypass extra <<<"$variant"
  name="${corner}_${vdd}_${temp}_${step}_${method}_b${bypass}${extra:+_${extra//[=,]/_}}"
  echo "== $name"; grep -E "bit_errors|read_access|write_time|column_case|exit|wall_s" "build/numerics/$name/sim.out" || true
done
