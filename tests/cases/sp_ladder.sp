sp_ladder.sp  lossy RLC ladder between two 100 ohm ports for measure.sp
vp1 in 0 dc 0 ac 1 portnum 1 z0 100
rser in mid 30
lser mid a 4n
csh a 0 1p
rsh a 0 400
rout a out 20
vp2 out 0 dc 0 ac 0 portnum 2 z0 100

.control
set num_threads=1
sp lin 991 0.1e9 10e9
let Rbase = 100
wrs2p lg.s2p
.endc
.end
