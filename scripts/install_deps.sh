#!/bin/bash
# Install what the build and the benches use
set -euo pipefail

# check the machine's own tools
for tool in ngspice signoff; do
  command -v "$tool" >/dev/null || { echo "install_deps: $tool is not on PATH; it comes with the machine image and cannot be installed from a registry" >&2; exit 1; }
done
[ -f "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" ] || { echo "install_deps: the ASAP7 kit is missing under PDK_ROOT" >&2; exit 1; }

# check the logic tools of the machine image (Yosys needs its built-in read_slang)
for tool in verilator yosys iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "install_deps: $tool is not on PATH; it comes with the machine image" >&2; exit 1; }
done

# install Debian packages that are missing
missing=()
for pair in g++:g++ make:make bc:bc python3:python3; do
  command -v "${pair%%:*}" >/dev/null || missing+=("${pair#*:}")
done
if command -v python3 >/dev/null && ! python3 -c "import venv, ensurepip" 2>/dev/null; then
  missing+=(python3-venv)
fi

# The plots use Debian's matplotlib and numpy, so they run under /usr/bin/python3, which may not be
# the python3 first on PATH.
for pair in matplotlib:python3-matplotlib numpy:python3-numpy; do
  [ -x /usr/bin/python3 ] && /usr/bin/python3 -c "import ${pair%%:*}" 2>/dev/null || missing+=("${pair#*:}")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install_deps: installing ${missing[*]}"
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${missing[@]}"
fi
/usr/bin/python3 -c "import matplotlib, numpy" || { echo "install_deps: /usr/bin/python3 cannot import matplotlib and numpy" >&2; exit 1; }

# register generator in its own environment, pinned so the generated block is reproducible
peakrdl_venv=${BUILD:-build}/peakrdl
peakrdl_packages="peakrdl-cli==1.5.0 peakrdl-regblock==1.3.1 peakrdl-cheader==1.1.0 systemrdl-compiler==1.33.0"
if [ "$(cat "$peakrdl_venv/.packages" 2>/dev/null)" != "$peakrdl_packages" ]; then
  echo "install_deps: installing the register generator into $peakrdl_venv"
  rm -rf "$peakrdl_venv"
  python3 -m venv "$peakrdl_venv"
  # shellcheck disable=SC2086
  "$peakrdl_venv/bin/pip" install -q $peakrdl_packages
  echo "$peakrdl_packages" > "$peakrdl_venv/.packages"
fi
echo "install_deps: done"
