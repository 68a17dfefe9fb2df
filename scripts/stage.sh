#!/bin/sh
# Timed build stage

name=$1
shift
start=$(date +%s)
echo "== stage $name"
"$@"
status=$?
echo "== stage $name: $(( $(date +%s) - start )) s, exit $status"
exit $status
