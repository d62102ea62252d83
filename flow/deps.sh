#!/usr/bin/env bash
# flow/deps.sh: install what the flow uses and the machine lacks. Idempotent; silent when all is
# there. Any miss it cannot mend stops it with one line "deps: <tool>: <what>" and exit 1.
#  1. .venv/ in the repository root, made with the python3 first on PATH (pyenv's 3.11 or
#     Debian's 3.13): the pins of requirements.txt, installed with pip only when an import shows
#     another version. A broken .venv (say, made by a python that is gone) is made anew.
#  2. The Python for the kit's KLayout DRC/LVS decks and the flow's klayout.db scripts:
#     $PYTHON_EXE if it imports klayout.db, else .venv with klayout==$KLAYOUT_PIN. Its path goes
#     to .venv/klayout_python (one line; the Makefile exports it as KLAYOUT_PY).
#  3. Tools, from Debian's packages (apt-get update first) only when missing: klayout
#     (>= 0.29.11, what the kit's run_drc.py asks), ngspice (>= 42, and it must load the kit's
#     OSDI models and solve one sg13_hv_nmos operating point), magic 8.3, tclsh 8.6 with tcllib.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
VENV=$ROOT/.venv
VPY=$VENV/bin/python
KLAYOUT_PIN=0.30.12

say() { echo "deps: $*"; }
die() { echo "deps: $*" >&2; exit 1; }
# installer output goes to a log that is kept only when something fails
LOG=$(mktemp "${TMPDIR:-/tmp}/agate-deps.XXXXXX")
trap 'rc=$?; [ $rc -eq 0 ] && rm -f "$LOG"; exit $rc' EXIT
lastline() { grep -v '^\s*$' "$LOG" | tail -n 1; }

APT_UPDATED=0
# apt_install TOOL PKG...: Debian packages for TOOL, or stop naming TOOL
apt_install() {
    local tool=$1; shift
    command -v apt-get >/dev/null || die "$tool: missing, and there is no apt-get to install $*"
    if [ $APT_UPDATED = 0 ]; then
        say "apt-get update (for $tool)"
        apt-get -q update >>"$LOG" 2>&1 || die "$tool: missing, and apt-get update failed: $(lastline) (log $LOG)"
        APT_UPDATED=1
    fi
    say "apt-get install $*"
    DEBIAN_FRONTEND=noninteractive apt-get -q install -y "$@" >>"$LOG" 2>&1 \
        || die "$tool: missing, and apt-get install $* failed: $(lastline) (log $LOG)"
}
# need CMD PKG: CMD on PATH, from Debian's PKG when it is not
need() {
    command -v "$1" >/dev/null && return 0
    apt_install "$1" "$2"
    command -v "$1" >/dev/null || die "$1: still not on PATH after apt-get install $2"
}
# ver_ge HAVE WANT: dotted version HAVE >= WANT
ver_ge() { [ "$(printf '%s\n%s\n' "$2" "$1" | sort -V | head -n 1)" = "$2" ]; }

# --- 1. the project's virtual environment -------------------------------------------------
command -v python3 >/dev/null || die "python3: not on PATH"
BASE=$(python3 -c 'import os, sys; print(os.path.realpath(getattr(sys, "_base_executable", sys.executable)))') \
    || die "python3: $(command -v python3) does not run"
BASEV=$(python3 -c 'import platform; print(platform.python_version())')
venv_works() { [ -x "$VPY" ] && "$VPY" -c 'import sys, pip' >/dev/null 2>&1; }
made_by() {
    local cfg=$VENV/pyvenv.cfg
    { sed -n 's/^executable *= *//p' "$cfg"; sed -n 's/^home *= *//p' "$cfg"; } 2>/dev/null | head -n 1
}

if [ -e "$VENV" ] && ! venv_works; then
    # a venv of a python that is gone, or one left half made: make it anew with today's python3
    say ".venv (made by $(made_by || true)) is broken: making it anew with $BASE ($BASEV)"
    rm -rf "$VENV"
fi
if [ ! -e "$VENV" ]; then
    say "making .venv with $BASE ($BASEV)"
    if ! python3 -m venv "$VENV" >>"$LOG" 2>&1; then
        rm -rf "$VENV"
        case $BASE in
            /usr/bin/*)  # Debian's python keeps venv/ensurepip in python3-venv
                apt_install "python3 venv" python3-venv "python${BASEV%.*}-venv"
                python3 -m venv "$VENV" >>"$LOG" 2>&1 \
                    || { rm -rf "$VENV"; die "python3: venv fails even with python3-venv: $(lastline) (log $LOG)"; } ;;
            *) die "python3: $BASE cannot make a venv (no venv/ensurepip module): $(lastline); install them, or put Debian's /usr/bin first on PATH" ;;
        esac
    fi
    venv_works || die "python3: the new .venv does not run pip (log $LOG)"
fi

# pins_off NAME==VERSION...: print the pins that .venv does not import at that version
pins_off() {
    "$VPY" - "$@" <<'EOF'
import importlib, importlib.metadata as md, sys
off = []
for pin in sys.argv[1:]:
    name, _, want = pin.partition("==")
    try:
        importlib.import_module({"klayout": "klayout.db"}.get(name, name))
        have = md.version(name)
    except Exception:
        have = "missing"
    if have != want:
        off.append(f"{name} {have} (pinned {want})")
print("; ".join(off))
EOF
}
# pip_pins WHAT PIN...: install the pins into .venv when any differs, then import them again
pip_pins() {
    local what=$1; shift
    local off
    off=$(pins_off "$@") || die "python: .venv cannot check its packages"
    [ -z "$off" ] && return 0
    say "pip install into .venv: $* (was: $off)"
    "$VPY" -m pip install -q --disable-pip-version-check --no-input "$@" >>"$LOG" 2>&1 \
        || die "$what: pip install $* into .venv failed: $(lastline) (log $LOG)"
    off=$(pins_off "$@")
    [ -z "$off" ] || die "$what: after pip install, .venv still has $off"
}
PINS=$(sed 's/#.*//' requirements.txt | tr -s ' \t' '\n' | grep -v '^$')
# shellcheck disable=SC2086
pip_pins requirements.txt $PINS

# --- 2. the Python of the kit's KLayout decks -------------------------------------------------
KPY=""
if [ -n "${PYTHON_EXE:-}" ]; then
    if "$PYTHON_EXE" -c 'import klayout.db, klayout.rdb' >/dev/null 2>&1; then
        KPY=$(command -v "$PYTHON_EXE")
    else
        say "PYTHON_EXE=$PYTHON_EXE does not import klayout.db: the kit's decks run with .venv"
    fi
fi
if [ -z "$KPY" ]; then
    pip_pins klayout "klayout==$KLAYOUT_PIN"
    KPY=$VPY
fi
if [ "$(cat "$VENV/klayout_python" 2>/dev/null)" != "$KPY" ]; then
    echo "$KPY" > "$VENV/klayout_python"
    say "klayout python: $KPY (in .venv/klayout_python)"
fi

# --- 3. tools ---------------------------------------------------------------------------------
need klayout klayout
v=$(klayout -b -v 2>/dev/null </dev/null | awk '/KLayout/ {print $NF; exit}') || true
ver_ge "${v:-0}" 0.29.11 || die "klayout: version '${v:-unknown}' found, the kit's DRC/LVS decks need >= 0.29.11"

need ngspice ngspice
out=$(ngspice -v 2>&1 </dev/null) || true
v=$(sed -n 's/.*ngspice-\([0-9][0-9]*\).*/\1/p' <<<"$out" | head -n 1)
[ -n "$v" ] && [ "$v" -ge 42 ] || die "ngspice: version '${v:-unknown}' found, need >= 42"
# ngspice with the kit's .spiceinit: load the OSDI models and solve one hv nmos operating point.
# Only where the kit is installed: a missing kit is the flow's own stop (nokit), not a tool's.
KIT=${PDK_ROOT:-}/ihp-sg13g2
if [ -n "${PDK_ROOT:-}" ] && [ -f "$KIT/libs.tech/ngspice/.spiceinit" ]; then
    t=$(mktemp -d)
    cp "$KIT/libs.tech/ngspice/.spiceinit" "$t/"
    cat > "$t/op.cir" <<'EOF'
* flow/deps.sh: ngspice with the kit's OSDI models, one sg13_hv_nmos operating point
.lib cornerMOShv.lib mos_tt
VD d 0 1.0
VG g 0 1.0
X1 d g 0 0 sg13_hv_nmos w=1u l=1u
.control
op
print -i(VD)
quit
.endc
.end
EOF
    ok=0
    out=$(cd "$t" && PDK=ihp-sg13g2 PDK_ROOT=$PDK_ROOT timeout 120 ngspice -b op.cir 2>&1 </dev/null) && ok=1
    rm -rf "$t"
    id=$(sed -n 's/^-i(vd) *= *\([-+0-9.eE]*\).*/\1/p' <<<"$out" | head -n 1)
    if [ $ok = 0 ] || grep -qiE "error|couldn't be loaded" <<<"$out" \
        || ! awk -v i="${id:-x}" 'BEGIN { exit !(i+0 > 1e-7 && i+0 < 1e-3) }'; then
        why=$(grep -m 1 -iE "error|couldn't" <<<"$out" || true)
        die "ngspice: cannot simulate sg13_hv_nmos with the kit's .spiceinit and OSDI models (${why:-drain current '${id:-none}'})"
    fi
fi

need magic magic
v=$(magic --version 2>/dev/null </dev/null | head -n 1) || true
case $v in 8.3|8.3.*) ;; *) die "magic: version '${v:-unknown}' found, need 8.3" ;; esac

need tclsh tcl
# a script file, not stdin: tclsh reading stdin exits 0 after an error
tcl=$(mktemp)
echo 'puts [info tclversion]' > "$tcl"
v=$(tclsh "$tcl" 2>/dev/null) || true
[ "$v" = 8.6 ] || { rm -f "$tcl"; die "tclsh: Tcl '${v:-unknown}' found, need 8.6"; }
echo 'package require csv; package require json::write' > "$tcl"
if ! tclsh "$tcl" >/dev/null 2>&1; then
    apt_install tcllib tcllib
    tclsh "$tcl" >/dev/null 2>&1 || { rm -f "$tcl"; die "tcllib: tclsh still cannot 'package require csv' and 'json::write'"; }
fi
rm -f "$tcl"
exit 0
