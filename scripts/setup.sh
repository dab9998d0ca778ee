#!/usr/bin/env bash
# Set up a fresh machine for amstick: Debian packages, the main venv and the Hdl21 venv.
# Idempotent: a second run only checks. Called by `make setup`, which both README commands run first.
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages the project calls (the EDA tools themselves come with this kind of machine; see README).
apt_pkgs=(make git)
missing=()
for p in "${apt_pkgs[@]}"; do dpkg -s "$p" >/dev/null 2>&1 || missing+=("$p"); done
if [ "${#missing[@]}" -gt 0 ] || [ "${AMSTICK_APT_UPDATE:-0}" = 1 ]; then
  if [ "$(id -u)" = 0 ]; then
    apt-get update -qq
    [ "${#missing[@]}" -gt 0 ] && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
  else
    echo "setup: missing Debian packages ${missing[*]} and not root" >&2; exit 1
  fi
fi

# The tools every gate runs; a missing one stops the set-up here rather than failing a gate later.
for t in magic netgen klayout ngspice sta openroad yosys iverilog; do
  command -v "$t" >/dev/null || { echo "setup: $t is not on PATH" >&2; exit 1; }
done
for v in PDK_ROOT FLOW_HOME; do
  [ -n "${!v:-}" ] || { echo "setup: $v is not set" >&2; exit 1; }
done

PY=${AMSTICK_PYTHON:-$(command -v python3.11 || command -v python3)}
"$PY" -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version' \
  || { echo "setup: need Python 3.11, got $PY" >&2; exit 1; }

if [ ! -x .venv/bin/python ]; then "$PY" -m venv .venv; fi
.venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
.venv/bin/python -m pip install -q --disable-pip-version-check --no-deps -e .

if [ ! -x .venv-hdl21/bin/python ]; then "$PY" -m venv .venv-hdl21; fi
.venv-hdl21/bin/python -m pip install -q --disable-pip-version-check -r requirements-hdl21.txt
.venv-hdl21/bin/python -c 'import hdl21, sky130_hdl21'
echo "setup: done"
