#!/usr/bin/env bash
set -uo pipefail

usage() {
    cat >&2 <<'EOF'
usage: block/study.sh [-j N] ROOT ITEM...

Runs make block-<library> once for each library and utilisation, each in ROOT/<library>-<utilisation>,
at most N at once (2 by default), and prints one line for each run.
An ITEM is a library (s, t or hd), a utilisation in percent, or a make setting NAME=VALUE that
every run takes.
EOF
    exit 2
}

jobs=2
root=""
libraries=()
utilisations=()
settings=()
while [[ $# -gt 0 ]]; do
    item=$1
    shift
    if [[ -z $root && $item != -* ]]; then
        root=$item
        continue
    fi
    case $item in
        -j)
            [[ $# -ge 1 ]] || usage
            jobs=$1
            shift ;;
        -j*) jobs=${item#-j} ;;
        -*) usage ;;
        s|t|hd) [[ " ${libraries[*]} " == *" $item "* ]] || libraries+=("$item") ;;
        BLOCK_FOLDER=*|BLOCK_UTILISATION=*)
            echo "block study: $item is set for each run by the study itself" >&2
            exit 2 ;;
        *=*)
            if [[ ! $item =~ ^[A-Za-z_][A-Za-z0-9_]*= ]]; then
                echo "block study: cannot read the setting '$item'" >&2
                exit 2
            fi
            settings+=("$item") ;;
        *)
            if [[ ! $item =~ ^[0-9]+(\.[0-9]+)?$ ]]; then
                echo "block study: '$item' is neither a library (s, t, hd), a utilisation nor a setting" >&2
                exit 2
            fi
            [[ " ${utilisations[*]} " == *" $item "* ]] || utilisations+=("$item") ;;
    esac
done
[[ -n $root ]] || usage
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "block study: -j takes a positive count, not '$jobs'" >&2; exit 2; }
[[ ${#libraries[@]} -gt 0 ]] || { echo "block study: no library given" >&2; exit 2; }
[[ ${#utilisations[@]} -gt 0 ]] || { echo "block study: no utilisation given" >&2; exit 2; }

# The runs are made from the repository, so a relative root is taken from where the study started.
mkdir -p "$root" || exit 2
root=$(cd "$root" && pwd)
cd "$(dirname "${BASH_SOURCE[0]}")/.."

MAKE=${MAKE:-make}
PYTHON=${PYTHON:-.venv/bin/python}

# ONE RUN
run() {
    local library=$1 utilisation=$2
    local folder=$root/$library-$utilisation
    mkdir -p "$folder"
    rm -f "$folder/make.log" "$folder/status"
    "$MAKE" -o .venv/.sarto-setup "block-$library" BLOCK_FOLDER="$folder" BLOCK_UTILISATION="$utilisation" \
        "${settings[@]}" > "$folder/make.log" 2>&1 < /dev/null
    echo $? > "$folder/status"
}

# The timed steps of the block rule and the logs that they write
log_of() {
    case $1 in
        synthesis) echo synth.log ;;
        proof) echo proof.log ;;
        placement) echo place.log ;;
        routing) echo route.log ;;
        *) echo "" ;;
    esac
}

# The step that failed, from the line that /usr/bin/time writes after a failed command, and the
# first error in its log. Messages of our own scripts go to make's output, so that is read next.
failure() {
    local folder=$1 library=$2
    local make_log=$folder/make.log
    local step log line=""
    step=$(grep -A1 -E '^Command (exited with non-zero status|terminated by signal)' "$make_log" \
           | sed -n "s/^time of \(.*\)-$library: .*/\1/p" | head -n 1)
    log=$(log_of "$step")
    if [[ -n $log && -f $folder/$library/$log ]]; then
        line=$(grep -m 1 -E 'ERROR|[Ee]rror' "$folder/$library/$log")
    fi
    [[ -n $line ]] || line=$(grep -m 1 -E '^block [a-z]+: ' "$make_log")
    [[ -n $line ]] || line=$(grep -v '^make' "$make_log" | grep -m 1 -iE 'error')
    [[ -n $line ]] || line=$(tail -n 1 "$make_log")
    echo "${step:-make}: ${line:-no output}"
}

LAYERS=(li1 met1 met2 met3 met4 met5)
FAILED_FORMAT='%-8s %-5s %-7s %s\n'
FORMAT='%-8s %-5s %-7s %-9s %-7s %-10s %-6s %-6s %-8s %-8s %-8s %-8s %-8s %-8s %s\n'

report() {
    local library=$1 utilisation=$2
    local folder=$root/$library-$utilisation
    local status
    status=$(cat "$folder/status" 2>/dev/null)
    if [[ $status != 0 ]]; then
        printf "$FAILED_FORMAT" "$library" "$utilisation" failed "$(failure "$folder" "$library")"
        return 1
    fi

    local figures
    if ! figures=$("$PYTHON" -m sarto.block.router_log "$folder/$library/route.log" 2>&1); then
        printf "$FAILED_FORMAT" "$library" "$utilisation" failed "router figures: $(head -n 1 <<< "$figures")"
        return 1
    fi
    declare -A figure=()
    local name value
    while IFS='=' read -r name value; do
        name=${name// /}
        figure[$name]=${value// /}
    done <<< "$figures"

    local total=0 layer wire=()
    for layer in "${LAYERS[@]}"; do
        wire+=("${figure[wire_${layer}_um]:--}")
        total=$((total + ${figure[wire_${layer}_um]:-0}))
    done
    local share=-
    if [[ $total -gt 0 ]]; then
        share="$(( (200 * ${figure[wire_met3_um]:-0} + total) / (2 * total) )) %"
    fi
    printf "$FORMAT" "$library" "$utilisation" ok "${figure[pin_access_failures]}" \
        "${figure[violations_first]}" "${figure[drvs]}" "${figure[iterations]}" "${figure[router_cpu_s]}" \
        "${wire[@]}" "$share"
}

# RUNS
running=0
for library in "${libraries[@]}"; do
    for utilisation in "${utilisations[@]}"; do
        if [[ $running -ge $jobs ]]; then
            wait -n
            running=$((running - 1))
        fi
        echo "block study: block-$library at $utilisation % in $root/$library-$utilisation" >&2
        run "$library" "$utilisation" &
        running=$((running + 1))
    done
done
wait

# TABLE
printf "$FORMAT" library util result pin_fail viol_0 viol_last iters cpu_s "${LAYERS[@]/%/_um}" met3_share
failed=false
for library in "${libraries[@]}"; do
    for utilisation in "${utilisations[@]}"; do
        report "$library" "$utilisation" || failed=true
    done
done
[[ $failed == false ]]
