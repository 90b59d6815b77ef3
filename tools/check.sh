#!/usr/bin/env bash
set -u
mkdir -p build
kit=${KIT:-sky130}
python=${PYTHON:-python3}
steps=(views netlists layout tables-sky130A tables-ihp-sg13g2 size-sky130A verify test signoff met)
declare -A seconds status
failed=0

for step in "${steps[@]}"; do
  echo "=== $step"
  start=$(date +%s)
  if [ "$step" = views ]; then
    # the committed schematics and benches must equal a fresh build from sizes.json
    make -s schematics benches KIT="$kit" PYTHON="$python"
    code=$?
    changed=$(git status --porcelain -- blocks benches)
    if [ -n "$changed" ]; then
      echo "committed views differ from a fresh build:"; echo "$changed"; code=1
    fi
  elif [[ "$step" == tables-* ]]; then
    # the console entry point that the package installs
    lacrxsizer tables --kit "${step#tables-}"
    code=$?
  elif [[ "$step" == size-* ]]; then
    # size goes on past a missed requirement, which must then be a listed miss row
    size_kit=${step#size-}
    make -s size SIZE_KIT="$size_kit" PYTHON="$python" 2>&1 | tee "build/size-$size_kit.txt"
    code=${PIPESTATUS[0]}
    listed=$(grep -c "^miss:size-$size_kit " signoff/pending)
    missed=$(grep -c "requirement not met" "build/size-$size_kit.txt")
    if [ "$code" = 0 ] && [ "$missed" != 0 ] && [ "$listed" = 0 ]; then
      echo "size misses a requirement on $size_kit that signoff/pending does not list"; code=1
    elif [ "$code" = 0 ] && [ "$missed" = 0 ] && [ "$listed" != 0 ]; then
      echo "size met every requirement on $size_kit, but signoff/pending still lists miss:size-$size_kit"; code=1
    elif [ "$code" = 0 ] && [ "$missed" != 0 ]; then
      echo "size misses requirements on $size_kit, listed as miss:size-$size_kit"
    fi
  elif [ "$step" = verify ]; then
    make -s verify SIZE_KIT=sky130A PYTHON="$python" 2>&1 | tee build/verify-sky130A.txt
    code=${PIPESTATUS[0]}
  elif [ "$step" = test ]; then
    # the steps before have built what the tests read, so pytest runs alone here
    "$python" -m pytest -q tests
    code=$?
  elif [ "$step" = signoff ]; then
    signoff run "signoff/$kit.toml" 2>&1 | tee "build/signoff-$kit.txt"
    code=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "build/signoff-$kit.txt")
    case "$verdict" in
      "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
      *) echo "signoff ended with: $verdict"; code=1 ;;
    esac
  else
    make -s "$step" KIT="$kit" PYTHON="$python"
    code=$?
  fi
  seconds[$step]=$(( $(date +%s) - start ))
  status[$step]=$([ "$code" = 0 ] && echo ok || echo FAILED)
  [ "$code" = 0 ] || failed=1
done

# PENDING LIST
echo
echo "=== signoff/pending"
cat signoff/pending

# STEP TIMES
echo
printf '%-20s %8s  %s\n' step seconds result
total=0
for step in "${steps[@]}"; do
  printf '%-20s %8d  %s\n' "$step" "${seconds[$step]}" "${status[$step]}"
  total=$(( total + seconds[$step] ))
done
printf '%-20s %8d\n' total "$total"
exit $failed
