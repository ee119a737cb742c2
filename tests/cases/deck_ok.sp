* runner case: a divider that converges
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
quit
.endc
.end
