#!/usr/bin/env bash
# make check: every part whose inputs exist, in order, then a summary of all of them.
set -uo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."

MAKE=${MAKE:-make}
PYTHON=${PYTHON:-.venv/bin/python}
JOBS=${JOBS:-4}
TEMPLATES=${TEMPLATES:-s t}
LOGS=build/check

mkdir -p "$LOGS"
rm -f "$LOGS"/*.log

part_names=()
part_states=()
signoff_lines=()
failed=false

# A part's output goes to the terminal and to its own log, where the summary finds
# sign-off's verdict.
run_part() {
    local name=$1
    shift
    echo
    echo "=== $name ==="
    if "$@" 2>&1 | tee "$LOGS/$name.log"; then
        part_names+=("$name")
        part_states+=("ok")
    else
        part_names+=("$name")
        part_states+=("failed")
        failed=true
    fi
}

not_run() {
    part_names+=("$1")
    part_states+=("not run: $2")
    failed=true
    echo
    echo "=== $1 === not run: $2"
}

state_of() {
    local index
    for index in "${!part_names[@]}"; do
        [[ ${part_names[$index]} == "$1" ]] && { echo "${part_states[$index]}"; return; }
    done
    echo "not run"
}

timed() {
    local name=$1
    shift
    /usr/bin/time -f "time of $name: %e s wall, %U s user, %S s system" "$@"
}

signoff_part() {
    local config=$1 built_by=$2
    local name="signoff-$config"
    if [[ $(state_of "$built_by") != ok ]]; then
        not_run "$name" "$built_by did not pass, so there is nothing of this run to judge"
        signoff_lines+=("$config: not run")
        return
    fi
    run_part "$name" timed "$name" signoff run "signoff/$config.toml"
    local verdict
    verdict=$(grep '^SIGNOFF ' "$LOGS/$name.log" | tail -n 1)
    if [[ -z $verdict ]]; then
        # a run with no verdict has not been judged, whatever its exit status
        part_states[${#part_states[@]}-1]="failed: no SIGNOFF line"
        failed=true
    fi
    signoff_lines+=("$config: ${verdict:-no SIGNOFF line}")
}

# PARTS
for template in $TEMPLATES; do
    run_part "lib-$template" "$MAKE" -o .venv/.sarto-setup "lib-$template" JOBS="$JOBS" PYTHON="$PYTHON"
done
for template in $TEMPLATES; do
    if [[ $(state_of "lib-$template") == ok ]]; then
        run_part "block-$template" "$MAKE" -o .venv/.sarto-setup "block-$template" PYTHON="$PYTHON"
    else
        not_run "block-$template" "lib-$template did not pass, so there are no cells to place"
    fi
done
# The same block on the kit's cells, as a reference that needs no build of ours
run_part block-hd "$MAKE" -o .venv/.sarto-setup block-hd PYTHON="$PYTHON"
run_part test timed test "$PYTHON" -m pytest -q tests
run_part sizing-check "$MAKE" -o .venv/.sarto-setup sizing-check JOBS="$JOBS" PYTHON="$PYTHON"
for template in $TEMPLATES; do
    signoff_part "sarto_$template" "lib-$template"
done
run_part lib-hd_ref "$MAKE" -o .venv/.sarto-setup lib-hd_ref JOBS="$JOBS" PYTHON="$PYTHON"
signoff_part hd_ref lib-hd_ref

# SUMMARY
echo
echo "=== make check: summary ==="
for index in "${!part_names[@]}"; do
    printf '%-16s %s\n' "${part_names[$index]}" "${part_states[$index]}"
done
for line in "${signoff_lines[@]}"; do
    echo "$line"
done
[[ $failed == false ]]
