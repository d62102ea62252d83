#!/usr/bin/env bash
# Install what the flow uses and the machine lacks: pip packages (requirements.txt), and the
# EDA tools from Debian only when one is missing (apt-get update first). Idempotent and quiet.
set -euo pipefail
cd "$(dirname "$0")/.."
PY=${PYTHON:-python3}
$PY -c "import numpy, matplotlib, pytest" 2>/dev/null || $PY -m pip install -q -r requirements.txt
KPY=${PYTHON_EXE:-$PY}
$KPY -c "import klayout.db, klayout.rdb" 2>/dev/null || $KPY -m pip install -q klayout
missing=()
for t in tclsh ngspice magic; do command -v $t >/dev/null || missing+=($t); done
echo 'package require csv' | tclsh >/dev/null 2>&1 || missing+=(tcllib)
if [ ${#missing[@]} -gt 0 ]; then
  declare -A pkg=([tclsh]=tcl [ngspice]=ngspice [magic]=magic [tcllib]=tcllib)
  apt-get update -q && apt-get install -y -q $(for m in "${missing[@]}"; do echo ${pkg[$m]}; done)
fi
