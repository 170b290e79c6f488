# Icarus build and run steps shared by the sequencer's bench scripts, which source it
# and set out to their run folder

# A "sorry" from iverilog means a construct it does not simulate as written, so it
# fails the build even though iverilog exits with 0.
compile() {
    local name=$1
    shift
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "${0##*/}: $name does not compile" >&2
        exit 1
    fi
    if grep -qi "sorry" "$out/$name.compile.log"; then
        cat "$out/$name.compile.log" >&2
        echo "${0##*/}: iverilog cannot simulate $name as written" >&2
        exit 1
    fi
}

# the figure line, exactly once, from a run that ended with status 0
run() {
    local name=$1 figure=$2 status=0 lines
    (cd "$out" && vvp -n "$name.vvp" > "$name.log" 2>&1) || status=$?
    if [[ $status -ne 0 ]]; then
        tail -n 20 "$out/$name.log" >&2
        echo "${0##*/}: $name ended with status $status" >&2
        exit 1
    fi
    lines=$(grep -cE "^$figure = [0-9]+\$" "$out/$name.log" || true)
    if [[ $lines -ne 1 ]]; then
        tail -n 20 "$out/$name.log" >&2
        echo "${0##*/}: $name did not reach its end" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+\$" "$out/$name.log"
}
