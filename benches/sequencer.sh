#!/usr/bin/env bash
set -euo pipefail

# tools and folder
if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "sequencer: SIGNOFF_DIR is not set" >&2
    exit 1
fi
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "sequencer: $tool is not installed" >&2
        exit 1
    fi
done
mkdir -p "$SIGNOFF_DIR"

# compile, run and read one bench
# The RTL is read from rtl/, never from build/, so that a patched copy of the project is what runs.
run_bench() {
    local top=$1 figure=$2
    local log="$SIGNOFF_DIR/$top.log"
    if ! iverilog -g2012 -Wall -s "$top" -o "$SIGNOFF_DIR/$top.vvp" \
            "benches/$top.sv" rtl/ravdrive_seq.sv rtl/ravdrive_seq_cosim.sv > "$SIGNOFF_DIR/$top.compile.log" 2>&1; then
        cat "$SIGNOFF_DIR/$top.compile.log" >&2
        echo "sequencer: $top did not compile" >&2
        return 1
    fi
    if ! vvp -n "$SIGNOFF_DIR/$top.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "sequencer: $top failed in vvp" >&2
        return 1
    fi
    local lines
    lines=$(grep -E "^$figure = [0-9]+\$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        cat "$log" >&2
        echo "sequencer: $top did not print one line '$figure = N'" >&2
        return 1
    fi
    local messages
    messages=$(grep -c -v -E "^$figure = |\\\$finish called" "$log" || true)
    if [ "$messages" -gt 0 ]; then
        grep -m 20 -v -E "^$figure = |\\\$finish called" "$log" >&2
        echo "sequencer: $messages messages from $top in $log" >&2
    fi
    echo "$lines"
}

run_bench sequencer_bench failures
run_bench sequencer_reset unknown_outputs
