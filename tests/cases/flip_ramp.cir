* flip-point test deck: the ramp edge is late of 100 ns when t passes 99.5 ns
vramp a 0 pwl(0 0 90n 0 91n 1)
r1 a 0 1k
.end
