delayed edge
* address pin a0 switches at 100 ps (50 %), and the latch input reaches half its swing (0.1 V) 50 ps later
va0 a0 0 pwl(0 0 83.333p 0 116.667p 0.3)
vd d 0 pwl(0 -0.2 120p -0.2 160p 0.2)
.control
set num_threads=1
tran 1p 400p
write edge.raw v(a0) v(d)
.endc
.end
