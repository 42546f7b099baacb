#!/bin/bash
# Installs what the build and the tests use on a fresh Debian machine (as root); quiet when present.
set -e
need_apt=()
for c in magic netgen klayout ngspice openroad yosys sta iverilog; do command -v $c >/dev/null || need_apt+=($c); done
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "missing tools: ${need_apt[*]}"; apt-get update -qq && apt-get install -y -qq ${need_apt[*]} || exit 1
fi
python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest
