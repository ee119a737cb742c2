* runner case: a measure that finds nothing
v1 a 0 sin(0 1 1g)
r1 a 0 1k
.control
tran 10p 2n
meas tran late when v(a)=5 rise=1
quit
.endc
.end
