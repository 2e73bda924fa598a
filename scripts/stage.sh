#!/usr/bin/env bash
set -u
if [[ $# -lt 2 ]]; then
    echo "usage: scripts/stage.sh NAME COMMAND [ARG...]" >&2
    exit 2
fi
name=$1
shift
start=$(date +%s)
"$@"
status=$?
seconds=$(( $(date +%s) - start ))
if [[ $status -eq 0 ]]; then
    echo "stage $name: $seconds s"
else
    echo "stage $name: $seconds s, exit $status"
fi
exit $status
