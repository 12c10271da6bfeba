#!/bin/sh
# habsize mc against signoff sim: same bench, corner, samples and cores
# usage: sh runs/mc_speed.sh [CORNER [CORES]], from the project's root, after make
set -eu
corner=${1:-tt}
cores=${2:-2}
out=build/mc_speed
rm -rf "$out"
mkdir -p "$out"
list=$(seq -s, 0 $((cores - 1)))

start=$(date +%s.%N)
taskset -c "$list" signoff sim signoff/ppn10t.toml snm --corner "$corner" --out "$out/signoff" > "$out/signoff.out" 2>&1
middle=$(date +%s.%N)
taskset -c "$list" habsize mc ppn10t -runs 40 -seed 0 -extracted -benches snm -corners "$corner" -j "$cores" -out "$out/habsize" > "$out/habsize.out" 2>&1
end=$(date +%s.%N)

# signoff's 41 runs hold the nominal one besides the 40 samples
echo "| command | runs | seconds | core-seconds a sample |"
echo "|---|---|---|---|"
echo "$start $middle $end $cores" | awk '{
    printf "| signoff sim snm --corner %s | 41 | %.1f | %.2f |\n", c, $2 - $1, ($2 - $1) * $4 / 41
    printf "| habsize mc -benches snm -corners %s | 40 | %.1f | %.2f |\n", c, $3 - $2, ($3 - $2) * $4 / 40
}' c="$corner"

# sample 1 both ways, figure by figure
echo
echo "| figure | signoff sample 1 | habsize seed 1 |"
echo "|---|---|---|"
paste "$out/signoff/spec/snm/${corner}_sample_1/post.log" build/runs/mc/"${corner}"_seed_1/snm/post.log |
    awk -F'\t' '{ split($1, a, " = "); split($2, b, " = "); printf "| %s | %s | %s |\n", a[1], a[2], b[2]; if (a[1] != b[1] || a[2] != b[2]) bad = 1 }
        END { if (bad) { print "figures differ"; exit 1 } }'

# the same sample without the HSPICE mode: Vt of each device
run=build/runs/mc/"${corner}"_seed_1/snm
for mode in hsa none; do
    mkdir -p "$out/$mode"
    cp "$run/cells.spice" "$out/$mode/"
    sed '/^\.control/,/^\.endc/c\
.control\
op\
show m : vth\
.endc' "$run/run.sp" > "$out/$mode/vth.sp"
    grep -v ngbehavior "$run/.spiceinit" > "$out/$mode/.spiceinit"
    if [ "$mode" = hsa ]; then echo "set ngbehavior=hsa" >> "$out/$mode/.spiceinit"; fi
    (cd "$out/$mode" && SPICE_USERINIT_DIR=. ngspice -b vth.sp > vth.out 2>&1)
done
echo
echo "| device | Vt with ngbehavior=hsa (V) | Vt without (V) |"
echo "|---|---|---|"
for mode in hsa none; do
    awk '/device/ { n = split($0, d) } /vth/ { for (i = 2; i <= NF; i++) print d[i], $i }' "$out/$mode/vth.out" | sort > "$out/$mode/vth.txt"
done
join "$out/hsa/vth.txt" "$out/none/vth.txt" | awk '{ printf "| %s | %s | %s |\n", $1, $2, $3 }'
