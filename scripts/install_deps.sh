#!/bin/bash
# Install what the build and the benches use
set -euo pipefail

# check the machine's own tools
for tool in ngspice signoff; do
  command -v "$tool" >/dev/null || { echo "install_deps: $tool is not on PATH; it comes with the machine image and cannot be installed from a registry" >&2; exit 1; }
done
[ -f "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" ] || { echo "install_deps: the ASAP7 kit is missing under PDK_ROOT" >&2; exit 1; }

# install Debian packages that are missing
missing=()
for pair in g++:g++ make:make bc:bc; do
  command -v "${pair%%:*}" >/dev/null || missing+=("${pair#*:}")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install_deps: installing ${missing[*]}"
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${missing[@]}"
fi
echo "install_deps: done"
