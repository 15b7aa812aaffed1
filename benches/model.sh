#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
: "${SIGNOFF_DIR:?model: SIGNOFF_DIR is unset; run the bench through signoff}"
: "${SIGNOFF_CORNER:?model: SIGNOFF_CORNER is unset; run the bench through signoff}"

# PARAMETERS
# MODEL_PARAMS may name a finished parameter folder of the same corner in place of the
# characterisation; the model checks the corner written in it
if [ -n "${MODEL_PARAMS:-}" ]; then
    params="$MODEL_PARAMS"
else
    [ -x .venv/bin/python ] || { echo "model: .venv is missing; run make venv" >&2; exit 1; }
    params="$SIGNOFF_DIR/model"
    env PYTHONPATH=python .venv/bin/python -m alster.characterise --out "$params"
fi

# BUILD AND RUN
# each corner builds its own copy, because signoff runs the corners at once
make -s model MODEL_BUILD="$SIGNOFF_DIR/build" >&2
exec "$SIGNOFF_DIR/build/model" figures --params "$params" --corner "$SIGNOFF_CORNER"
