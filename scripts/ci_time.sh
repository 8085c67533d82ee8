#!/usr/bin/env bash
# Check 7.12 (eslice specification, section 7): the whole of .ci/run within
# 60 minutes.  Usage: ci_time.sh ELAPSED_SECONDS.  Prints one verdict line;
# exits 1 past the limit or on an input that is not a whole number.
limit=3600
e=${1-}
if ! [[ "$e" =~ ^[0-9]+$ ]]; then
    echo "7.12  ci-time   .ci/run            FAIL  elapsed time '$e' is not a number of seconds"
    exit 1
fi
m=$(( e / 60 )); s=$(( e % 60 ))
if [ "$e" -gt "$limit" ]; then
    echo "7.12  ci-time   .ci/run            FAIL  ${m} min ${s} s, limit 60 min"
    exit 1
fi
echo "7.12  ci-time   .ci/run            PASS  ${m} min ${s} s, limit 60 min"
