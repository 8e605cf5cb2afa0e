* divider
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
.control
op
let v_mid = v(mid)
print v_mid
.endc
.end
