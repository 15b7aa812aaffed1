#!/bin/sh
# Stands in for ngspice: burns a little CPU, then fails the decks whose title asks for it.
i=0
while [ $i -lt 20000 ]; do i=$((i + 1)); done
if head -1 "$2" | grep -q fail; then
    echo "doAnalyses: TRAN:  Timestep too small"
    exit 1
fi
echo "done"
