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
