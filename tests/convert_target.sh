#!/usr/bin/env bash
set -u
failures=0

# BAD LEVELS
for level in abc 1.4; do
  rm -rf build/signoff/convert.sim.one
  if make -s convert VIN=$level > build/convert_bad.log 2>&1; then
    echo "FAIL make convert VIN=$level succeeded"; failures=$((failures + 1))
  elif ! grep -q "error: VIN must be a number" build/convert_bad.log; then
    echo "FAIL make convert VIN=$level gave no clear error"; failures=$((failures + 1))
  elif [ -e build/signoff/convert.sim.one ]; then
    echo "FAIL make convert VIN=$level started a run"; failures=$((failures + 1))
  else
    echo "pass make convert VIN=$level refused"
  fi
done

# GOOD LEVEL
# 0.73 V is code 294 ideally, and the converter's offset of about +1 LSB is allowed for.
if ! make -s convert VIN=0.73 > build/convert_good.log 2>&1; then
  echo "FAIL make convert VIN=0.73 did not run"; cat build/convert_good.log; failures=$((failures + 1))
else
  code=$(sed -n 's/^code = \([0-9]*\)$/\1/p' build/convert_good.log)
  ideal=$(sed -n 's/^ideal code = \([0-9]*\)$/\1/p' build/convert_good.log)
  if [ -z "$code" ] || [ "$ideal" != 294 ] || [ $((code - ideal)) -lt -4 ] || [ $((code - ideal)) -gt 4 ]; then
    echo "FAIL make convert VIN=0.73 printed code '$code' and ideal '$ideal'"; failures=$((failures + 1))
  else
    echo "pass make convert VIN=0.73 gave code $code against $ideal"
  fi
fi

exit $((failures > 0))
