ramp
iph pd 0 pwl(0 0
+ 99.5n 0.00u 100.5n 0.04u
+ 149.5n 0.04u 150.5n 0.08u)
ibad pd 0 pwl(0 0 1n)
.end
