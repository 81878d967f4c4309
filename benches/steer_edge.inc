* Steered heating enabled and its steering input switched once, each through 1 kOhm with a 2 ns edge
* needs .param enable_time (STEN rises), first_near (1 near heaters before the edge, 0 dump heaters)
* and edge_time, and the VDDD net
VSTEN enable_source 0 pwl(0 0 {enable_time} 0 {enable_time+2e-9} {vddd})
RSTEN enable_source as 1k
VSTEERING steering_source 0 pwl(0 {first_near*vddd} {edge_time} {first_near*vddd} {edge_time+2e-9} {(1-first_near)*vddd})
RSTEERING steering_source ast 1k
