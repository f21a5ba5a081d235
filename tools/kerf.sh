#!/usr/bin/env bash
# ============================================================================
# kerf.sh  --  set-up, typical benches and tests
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

usage() {
    echo "usage: tools/kerf.sh typical | test" >&2
    exit 2
}

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup() {
    local missing=()
    for tool in make patch; do
        command -v "$tool" >/dev/null || missing+=("$tool")
    done
    command -v python3 >/dev/null || missing+=(python3 python3-venv)
    if [ ${#missing[@]} -gt 0 ]; then
        apt-get update -q
        DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
    fi

    for tool in ngspice iverilog vvp magic netgen klayout openvaf yosys openroad signoff; do
        command -v "$tool" >/dev/null || { echo "kerf.sh: $tool is not installed" >&2; exit 1; }
    done
    "${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null \
        || { echo "kerf.sh: ${PYTHON_EXE:-python3} has no klayout module (set PYTHON_EXE)" >&2; exit 1; }
    [ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "kerf.sh: PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
    [ -f "${FLOW_HOME:-}/Makefile" ] || { echo "kerf.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }

    # Python for the measurement scripts, kept apart from the user's own
    if [ ! -x build/venv/bin/python3 ]; then
        mkdir -p build
        python3 -m venv build/venv
    fi
    build/venv/bin/python3 -m pip install -q --disable-pip-version-check -r tools/requirements.txt
    export PATH="$PWD/build/venv/bin:$PATH"

    make -s all
}

# ----------------------------------------------------------------------------
# Benches at typical
# ----------------------------------------------------------------------------

typical() {
    local benches
    benches=$(sed -n 's/^deck *= *"benches\/\([a-z_]*\)\.sp"/\1/p' signoff/kerf_lna.toml)
    for bench in $benches; do
        signoff sim signoff/kerf_lna.toml "$bench" --corner tt
    done
}

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

run_tests() {
    python3 -m pytest -q tests

    make -s logic

    local verdict status=0
    for config in signoff/*.toml; do
        case "$config" in *.limits.toml) continue ;; esac
        signoff run "$config" | tee "build/$(basename "$config" .toml).signoff.txt" || status=1
        verdict=$(tail -n 1 "build/$(basename "$config" .toml).signoff.txt")
        case "$verdict" in
            "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
            *) status=1 ;;
        esac
    done

    # the kit's antenna deck, which signoff does not run on an analog cell
    make -s antenna || status=1

    # the kit's spacing rules beside wide lines, where its deck misses pairs
    # of wide lines
    make -s wide-space || status=1

    echo
    echo "Open items (signoff/pending):"
    # grep finds nothing in an empty list, which is no failure
    local open
    open=$(grep -v '^\s*#' signoff/pending | sed '/^\s*$/d' || true)
    echo "${open:-none}"
    return $status
}

[ $# -eq 1 ] || usage
case "$1" in
    typical) setup; typical ;;
    test)    setup; run_tests ;;
    *)       usage ;;
esac
