#!/usr/bin/env bash
set -u
root=${1:-build/signoff}
printf '%-44s %8s\n' "bench run" "seconds"
for deck in "$root"/*/spec/*/*/run.sp; do
  [ -e "$deck" ] || continue
  folder=$(dirname "$deck")
  log="$folder/run.log"
  [ -e "$log" ] || { printf '%-44s %8s\n' "${folder#$root/}" "no log"; continue; }
  printf '%-44s %8d\n' "${folder#$root/}" $(( $(stat -c %Y "$log") - $(stat -c %Y "$deck") ))
done
