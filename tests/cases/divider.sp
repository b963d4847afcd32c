* divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
op
echo "vmid = $&v(mid)"
.endc
.end
