tian probe check on a two-pole loop, expected pm 51.9 deg at 786 khz
vin in 0 dc 0
g1 0 n1 in fb 1m
r1 n1 0 1meg
c1 n1 0 159.155p
e2 n2 0 n1 0 1
r2 n2 out 1k
vprobe out x dc 0 ac 0
iprobe 0 x dc 0 ac 0
rwire x fb 1m
c2 fb 0 159.155p
.control
set num_threads=1
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 100 10 100meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 100 10 100meg
let tv = -ac1.v(out)/ac1.v(x)
let ti = -ac2.i(vprobe)/(ac2.i(vprobe)+1)
let tloop = (tv*ti-1)/(tv+ti+2)
let gain_db = db(tloop)
let phase_deg = 180/pi*cph(tloop)
meas ac dc_db find gain_db at=10
meas ac ugf when gain_db=0
meas ac ph_at find phase_deg at=ugf
let pm = 180+ph_at
print pm
.endc
.end
