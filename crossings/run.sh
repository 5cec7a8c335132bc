#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
PYTHON=${PYTHON:-python3}
CROSSING_JOBS=${CROSSING_JOBS:-2}
LOGS=build/crossings/logs
RUNS=build/crossings/runs

# SELECTED RUNS (all, or those named on the command line)
commands=$("$PYTHON" crossings/table.py commands)
if [ $# -gt 0 ]; then
  commands=$(printf '%s\n' "$commands" | grep -E "^($(IFS='|'; echo "$*")) ") || {
    echo "crossings: no run named $*" >&2
    exit 2
  }
fi

# Old results of a selected run are removed first, so that a run that never starts reads as not run.
mkdir -p "$LOGS" "$RUNS"
while read -r name _; do
  rm -rf "${LOGS:?}/$name".* "${RUNS:?}/$name"
done <<< "$commands"

# TREE STATE: commit, local changes to what the runs read, and a digest of their content
tree() {
  local paths=(cells benches capmeter layout signoff crossings/capmeter_crossings.toml)
  git rev-parse --short HEAD 2>/dev/null || echo "an unknown commit"
  git --no-optional-locks status --porcelain -- "${paths[@]}" 2>/dev/null
  {
    git --no-optional-locks diff HEAD -- "${paths[@]}"
    git ls-files --others --exclude-standard -z -- "${paths[@]}" | xargs -0r cat
  } 2>/dev/null | sha1sum | cut -c1-10 | sed 's/^/content /'
}

# ONE SIGNOFF SIM A RUN, ONE CORE EACH
run_one() {
  local name=$1 log=$LOGS/$1
  shift
  echo "$SIGNOFF $*" > "$log.cmd"
  tree > "$log.tree"
  local code=0
  /usr/bin/time -f '%e %U %S' -o "$log.time" "$SIGNOFF" "$@" > "$log.log" 2>&1 || code=$?
  tree > "$log.after"
  echo "$code" > "$log.rc"
  echo "$name: exit $code, $(tail -n 1 "$log.time") s wall, user, system"
}
export -f tree run_one
export SIGNOFF LOGS

printf '%s\n' "$commands" | xargs -P "$CROSSING_JOBS" -L 1 bash -c 'run_one "$@"' run_one

# TABLE
"$PYTHON" crossings/table.py
