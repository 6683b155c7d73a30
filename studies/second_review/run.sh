#!/usr/bin/env bash
# Second review studies
set -euo pipefail

repo_root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
study_dir="$repo_root/studies/second_review"
build_root="$repo_root/build/second_review"
if [ -z "${PDK_ROOT:-}" ]; then
  echo "PDK_ROOT is not set: the sky130A models are needed" >&2
  exit 1
fi
model_dir="$PDK_ROOT/sky130A/libs.tech/combined"

# Check the simulator and the models
if ! command -v ngspice > /dev/null; then
  echo "ngspice is not on PATH" >&2
  exit 1
fi
if [ ! -f "$model_dir/sky130.lib.spice" ]; then
  echo "sky130A models not found in $model_dir" >&2
  exit 1
fi

for case_name in resistor_tc sink_headroom mirror_pole; do
  run_dir="$build_root/$case_name"
  log_file="$run_dir/ngspice.log"
  echo "[$case_name] running in ${run_dir#"$repo_root"/}"

  # Prepare the run folder
  # Copy the kit's init file as .spiceinit because the kit's models need the HSPICE compatibility mode it sets.
  # Link the kit's models as models/, which every deck loads by that name.
  mkdir -p "$run_dir"
  cp "$model_dir/spinit" "$run_dir/.spiceinit"
  ln -sfn "$model_dir" "$run_dir/models"
  cp "$study_dir/$case_name.sp" "$run_dir/"

  # Run the deck
  start_time=$SECONDS
  if ! (cd "$run_dir" && OMP_NUM_THREADS=1 ngspice -b "$case_name.sp" > "$log_file" 2>&1); then
    echo "[$case_name] ngspice failed, see $log_file" >&2
    exit 1
  fi
  if grep -q -E '^ *Error|failed!' "$log_file"; then
    echo "[$case_name] ngspice reported errors, see $log_file" >&2
    exit 1
  fi

  # Print the figures
  grep -E '^[a-z][a-z0-9_]* = ' "$log_file" | sed "s/^/[$case_name]   /"
  echo "[$case_name] done in $((SECONDS - start_time)) s"
done
