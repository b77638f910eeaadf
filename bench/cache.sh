# Shared bench results, sourced by the bench scripts

# A result that several benches need at one operating point (the block tables, the star's nominal
# lock) is measured once and kept under build/cache/NAME-KEY. KEY hashes every file that goes
# into it, the corner header and the cells among them, so a changed input never finds an old
# result. A bench that finds the result being measured waits for it on the store's lock.

CACHE_ROOT=${CACHE_ROOT:-$ROOT/build/cache}

# Print the key of a set of input files
# signoff names the bench in the first line of its cell netlist, which the key skips.
cache_key() {
    local file
    for file in "$@"; do
        [ -f "$file" ] || { echo "cache: input $file is missing" >&2; return 1; }
    done
    for file in "$@"; do
        echo "== $(basename "$file")"
        sed '/^\* The cells of bench /d' "$file"
    done | sha256sum | cut -c1-20
}

# Fill a folder from the store, or run a command that fills it and keep the listed files
# Usage: cache_use NAME KEY FOLDER "FILE..." COMMAND... FILE is relative to FOLDER. The command runs
# in a subshell, so it must leave its results in files. Sets CACHE_ORIGIN to the folder that
# measured the result, and returns the command's status. A failed command leaves nothing in the
# store, so the next bench measures again. Call it as a plain statement under errexit: inside an
# if or an || list bash turns errexit off for the command too.
cache_use() {
    local name=$1 key=$2 folder=$3 files=$4 store fd status=0 file
    shift 4
    store=$CACHE_ROOT/$name-$key
    mkdir -p "$CACHE_ROOT" "$folder" || return 1
    exec {fd}> "$store.lock" || return 1
    flock "$fd"
    if [ -f "$store/complete" ]; then
        for file in $files; do
            mkdir -p "$(dirname "$folder/$file")"
            cp -p "$store/$file" "$folder/$file" || { status=1; break; }
        done
        (( status )) || CACHE_ORIGIN=$(cat "$store/origin")
        (( status )) && echo "cache: $store is incomplete" >&2
    else
        # Run in the background so that errexit holds inside the command
        "$@" &
        wait $! || status=$?
        if (( status == 0 )); then
            rm -rf "$store.part"
            mkdir -p "$store.part"
            for file in $files; do
                [ -f "$folder/$file" ] || { echo "cache: the run left no $file in $folder" >&2; status=1; break; }
                mkdir -p "$(dirname "$store.part/$file")"
                cp -p "$folder/$file" "$store.part/$file"
            done
            if (( status == 0 )); then
                echo "$folder" > "$store.part/origin"
                touch "$store.part/complete"
                rm -rf "$store"
                mv "$store.part" "$store"
            fi
            rm -rf "$store.part"
        fi
        CACHE_ORIGIN=$folder
    fi
    flock -u "$fd"
    exec {fd}>&-
    return $status
}
