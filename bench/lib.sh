# Shared bench helpers, sourced by the bench scripts

set -euo pipefail

ROOT=${ROOT:-$(pwd)}
RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set; run the bench through signoff}
VDD=${SIGNOFF_VDD:?}
CORNER=${SIGNOFF_CORNER:?}

# Write the run folder's ngspice start-up file
# Waveforms print with 15 digits, because steps cut at a breakpoint can be far shorter than a
# femtosecond and ten digits print them as equal times, which the edge reader refuses. The file is
# written under another name and renamed, so that a run started beside it in the same folder never
# reads it half written.
write_spiceinit() {
    local fresh=$RUN/.spiceinit.$BASHPID
    cat > "$fresh" <<'INIT'
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=15
INIT
    mv -f "$fresh" "$RUN/.spiceinit"
}

# Run one deck in the run folder; fail on any ngspice error
run_deck() {
    local deck=$1 log=${1%.sp}.log
    write_spiceinit
    if ! (cd "$RUN" && ngspice -b "$deck" > "$log" 2>&1); then
        echo "bench: ngspice failed on $deck, see $RUN/$log" >&2
        tail -20 "$RUN/$log" >&2
        exit 1
    fi
    if grep -qiE '^error|fatal|failed!|singular matrix|timestep too small' "$RUN/$log"; then
        echo "bench: ngspice reported an error on $deck, see $RUN/$log" >&2
        grep -iE '^error|fatal|failed!|singular matrix|timestep too small' "$RUN/$log" | head -10 >&2
        exit 1
    fi
}

# Read one value that a deck echoed as "key: value"; fail if it is missing
read_value() {
    local log=$1 key=$2 value
    value=$(awk -v k="$key:" '$1 == k { v = $2 } END { if (v != "") print v }' "$RUN/$log")
    if [ -z "$value" ]; then
        echo "bench: no value for $key in $RUN/$log" >&2
        exit 1
    fi
    echo "$value"
}

# Read one figure that a deck or a run printed as "key = value"; fail if it is missing
read_figure() {
    local log=$1 key=$2 value
    value=$(awk -v k="$key" '$1 == k && $2 == "=" { v = $3 } END { if (v != "") print v }' "$RUN/$log")
    if [ -z "$value" ]; then
        echo "bench: no value for $key in $RUN/$log" >&2
        exit 1
    fi
    echo "$value"
}

# Print a constant of the kick table header as written there
kick_constant() {
    sed -n "s/^ *localparam .* $1 = \(.*\);.*$/\1/p" "$ROOT/rtl/bosun_kick_table.svh" 2>/dev/null
}

# Print the carry excess of the kick step in LSB by trailing ones, 0 to 5, joined by colons
kick_carry_excess() {
    kick_constant KICK_CARRY_EXCESS | tr -d "{} " | sed "s/8'd//g" \
        | awk -F, 'NF == 6 { for (i = NF; i >= 1; i--) printf "%s%s", $i, (i > 1 ? ":" : "\n") }'
}
