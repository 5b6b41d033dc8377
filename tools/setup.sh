#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."

SYSTEM_PYTHON=/usr/bin/python3
IMAGE_TOOLS=(magic netgen ngspice klayout yosys openroad iverilog vvp signoff)
APT_COMMANDS=(make:make)
HDL21_PACKAGE="sky130-hdl21==7.0.0"

# Pip keeps its cache in the tree because CI runs with an empty HOME.
export PIP_CACHE_DIR="$PWD/build/pip-cache"
export PIP_DISABLE_PIP_VERSION_CHECK=1
export DEBIAN_FRONTEND=noninteractive

apt_updated=false

apt_install() {
    if [[ $apt_updated == false ]]; then
        apt-get update
        apt_updated=true
    fi
    apt-get install -y --no-install-recommends "$@"
}

# TOOLS OF THE MACHINE IMAGE
missing=()
for tool in "${IMAGE_TOOLS[@]}"; do
    command -v "$tool" > /dev/null || missing+=("$tool")
done
if ((${#missing[@]})); then
    echo "setup: missing from the machine image: ${missing[*]}" >&2
    echo "setup: these come with the image, not from apt, so the machine must be fixed" >&2
    exit 1
fi
if [[ -z ${PDK_ROOT:-} || ! -d $PDK_ROOT/sky130A ]]; then
    echo "setup: PDK_ROOT is unset or has no sky130A" >&2
    exit 1
fi
if [[ ! -x $SYSTEM_PYTHON ]]; then
    echo "setup: $SYSTEM_PYTHON is missing" >&2
    exit 1
fi

# DEBIAN PACKAGES
wanted=()
for entry in "${APT_COMMANDS[@]}"; do
    command -v "${entry%%:*}" > /dev/null || wanted+=("${entry#*:}")
done
[[ -x /usr/bin/time ]] || wanted+=(time)
if ((${#wanted[@]})); then
    apt_install "${wanted[@]}"
fi

# VENVS
make_venv() {
    local directory=$1
    local python=$2
    local version='import sys; print(sys.version)'
    if [[ -x $directory/bin/python ]] && "$directory/bin/python" -m pip --version > /dev/null 2>&1 \
        && [[ $("$directory/bin/python" -c "$version") == "$("$python" -c "$version")" ]]; then
        return 0
    fi
    rm -rf "$directory"
    if ! "$python" -m venv "$directory"; then
        rm -rf "$directory"
        apt_install python3-venv
        "$python" -m venv "$directory"
    fi
}

make_venv .venv "$SYSTEM_PYTHON"
.venv/bin/python -m pip install --quiet -e '.[test]'
.venv/bin/python -c 'import sarto, networkx, numpy, scipy, pytest'
echo "setup: .venv is ready ($(.venv/bin/python --version))"

# sky130-hdl21 7.0.0 requires Python below 3.13, so its venv takes the image's
# older Debian Python where there is one. The build falls back to its own
# netlist stand-in when Hdl21 cannot be had, so a failure here is reported and
# set-up goes on.
hdl21_python=$SYSTEM_PYTHON
for candidate in /usr/bin/python3.12 /usr/bin/python3.11; do
    if [[ -x $candidate ]]; then
        hdl21_python=$candidate
        break
    fi
done
if make_venv .venv-hdl21 "$hdl21_python" \
    && .venv-hdl21/bin/python -I -m pip install --quiet "$HDL21_PACKAGE" \
    && .venv-hdl21/bin/python -c 'import hdl21, sky130_hdl21'; then
    echo "setup: .venv-hdl21 is ready ($HDL21_PACKAGE, $(.venv-hdl21/bin/python --version))"
else
    rm -rf .venv-hdl21
    echo "setup: the Hdl21 venv is unusable, so the netlist stand-in will be used"
fi
