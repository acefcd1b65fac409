#!/usr/bin/env bash
# Gate ratio sweep over the corners

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
deck=$here/tgate_ratio.sp
runs=${1:-$here/../build/ratio}
target=0.01

: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
mkdir -p "$runs"
runs=$(cd "$runs" && pwd)
printf 'set num_threads=1\n' > "$runs/.spiceinit"

corners='tt 1.8 27
ss 1.62 125
ff 1.98 -40
fs 1.8 27
sf 1.8 27'

TIMEFORMAT='%R %U %S'
table=$runs/tgate_ratio.txt
: > "$runs/figures.txt"

while read -r corner vdd temp; do
    echo "running $corner at $vdd V and $temp C"

    # Write the corner's copy of the deck
    copy=$runs/tgate_ratio_$corner.sp
    sed -e "s|^\(\.lib .*/sky130\.lib\.spice\) tt\$|\1 $corner|" \
        -e "s|^\.param vdd=1\.8\$|.param vdd=$vdd|" \
        -e "s|^\.temp 27\$|.temp $temp|" "$deck" > "$copy"
    for line in ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner" ".param vdd=$vdd" ".temp $temp"; do
        if [ "$(grep -cxF -- "$line" "$copy" || true)" != 1 ]; then
            echo "error: the copy for $corner does not hold '$line' exactly once" >&2
            exit 1
        fi
    done

    # Run ngspice and keep its times
    log=$runs/tgate_ratio_$corner.log
    rm -f "$log"
    if ! { time (cd "$runs" && ngspice -b -o "$log" "$copy" > /dev/null 2>&1); } 2> "$runs/tgate_ratio_$corner.time"; then
        echo "error: ngspice failed at $corner, see $log" >&2
        exit 1
    fi
    read -r wall user system < "$runs/tgate_ratio_$corner.time"
    echo "  wall $wall s, cpu $(echo "$user $system" | awk '{printf "%.2f", $1 + $2}') s"

    # Collect the figures
    if grep -q 'simulation(s) aborted' "$log"; then
        echo "error: the transient run at $corner was aborted, see $log" >&2
        exit 1
    fi
    count=$(grep -cE '^wp[0-9]+p[0-9]+_(held|floating)_(low|high|change) = [-+0-9.eE]+$' "$log" || true)
    if [ "$count" -eq 0 ] || grep -qE '^wp[^ ]* = *$' "$log"; then
        echo "error: the log for $corner holds no complete figures" >&2
        exit 1
    fi
    sed -nE "s/^(wp[0-9]+p[0-9]+)_(held|floating)_(low|high|change) = (.*)\$/$corner \\1 \\2 \\3 \\4/p" "$log" >> "$runs/figures.txt"
done <<< "$corners"

# Print the table and the corners that meet the target
awk -v target="$target" '
    { value[$1, $2, $3, $4] = $5
      if (!(($1) in seenCorner)) { seenCorner[$1] = 1; corners[++cornerCount] = $1 }
      if (!(($2) in seenWidth)) { seenWidth[$2] = 1; widths[++widthCount] = $2 } }
    END {
        printf "%-6s %-8s %-9s %10s %10s %10s %10s\n", "corner", "width", "plate", "low fC", "high fC", "change fC", "vi1 fC"
        for (c = 1; c <= cornerCount; c++)
            for (w = 1; w <= widthCount; w++)
                for (p = 1; p <= 2; p++) {
                    plate = (p == 1) ? "held" : "floating"
                    corner = corners[c]; width = widths[w]
                    change = value[corner, width, plate, "change"]
                    printf "%-6s %-8s %-9s %10.4f %10.4f %10.4f %10.4f\n", corner, width, plate,
                        value[corner, width, plate, "low"], value[corner, width, plate, "high"], change, change / 2
                }
        printf "\n%-8s %8s %14s %10s\n", "width", "corners", "worst vi1 fC", "at"
        for (w = 1; w <= widthCount; w++) {
            width = widths[w]; met = 0; worst = 0; worstAt = ""
            for (c = 1; c <= cornerCount; c++) {
                corner = corners[c]; ok = 1
                for (p = 1; p <= 2; p++) {
                    plate = (p == 1) ? "held" : "floating"
                    share = value[corner, width, plate, "change"] / 2
                    size = (share < 0) ? -share : share
                    if (size >= target) ok = 0
                    if (size > worst) { worst = size; worstAt = corner " " plate }
                }
                met += ok
            }
            printf "%-8s %5d/%-2d %14.4f %10s\n", width, met, cornerCount, worst, worstAt
        }
    }' "$runs/figures.txt" | tee "$table"
echo "table written to $table"
