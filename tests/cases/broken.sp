* divider with a missing subcircuit
v1 top 0 1
r1 top mid 1k
x1 mid 0 nosuchcell
.control
op
echo "vmid = $&v(mid)"
.endc
.end
