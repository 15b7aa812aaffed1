#!/bin/sh
set -e
cd "$(dirname "$0")/.."
[ -x .venv/bin/python ] || { echo "characterise: .venv is missing; run make venv" >&2; exit 1; }
exec env PYTHONPATH=python .venv/bin/python -m alster.characterise --out "$SIGNOFF_DIR/model" "$@"
