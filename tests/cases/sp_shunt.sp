sp_shunt.sp  shunt 150 ohm between two 100 ohm ports for measure.sp
vp1 in 0 dc 0 ac 1 portnum 1 z0 100
rsh in 0 150
vp2 in 0 dc 0 ac 0 portnum 2 z0 100

.control
set num_threads=1
sp lin 991 0.1e9 10e9
* wrs2p needs the reference impedance as a vector named Rbase
let Rbase = 100
wrs2p hg.s2p
.endc
.end
