* divider, a small deck for the post script cases
vtop top 0 {vdd}
r1 top mid 1k
r2 mid 0 1k

.control
op
let half = v(mid)
echo "vmid = $&half"
.endc
.end
