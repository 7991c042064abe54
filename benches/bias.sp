bias start-up and reference current

.option method=gear

vdd vdd 0 {vdd}
vss vss 0 0
vdda vdd vdda 0

* enable edge
vpulse enb_src 0 pulse({vdd} 0 0.2u 50p 50p 6u 40u)
xdrvn en enb_src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvp en enb_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xdut en nbias pbias vdda vss bias

* distribution wire
cw_nbias nbias vss 50f
cw_pbias pbias vss 50f

* nbias load of 20 units, one measured
xnload vdd nbias vss vss sky130_fd_pr__nfet_01v8 w=95 l=1 nf=19 ad=14.5 as=14.5 pd=105.8 ps=105.8
xnunit nunit_d nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vnunit nunit_s nunit_d 0
enunit nunit_s 0 vdd 0 0.5

* pbias load of 20 units, one measured
xpload vss pbias vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=1 nf=19 ad=29 as=29 pd=205.8 ps=205.8
xpunit punit_d pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpunit punit_d punit_s 0
epunit punit_s 0 vdd 0 0.5

.control
set num_threads=1
tran 2n 7u 0 5n

* enable crossing
let vhalf = v(vdd)[0]/2
let ten = 1
meas tran ten when v(en)=vhalf rise=1

* settled current and start time
let ifinal = 0
meas tran ifinal avg i(vnunit) from=5.5u to=6u
let band = 0.05*ifinal
let outside = (abs(i(vnunit) - ifinal) gt band) * (time lt 6.1u)
let tlast = vecmax(time*outside)
let start_us = (tlast - ten)*1e6
let iref_ua = ifinal*1e6

* pbias copy, cell power, disabled current
let ipfinal = 0
meas tran ipfinal avg i(vpunit) from=5.5u to=6u
let ipref_ua = ipfinal*1e6
let icell = 0
meas tran icell avg i(vdda) from=5.5u to=6u
let power_uw = icell*v(vdd)[0]*1e6
let ioff = 1
meas tran ioff avg i(vnunit) from=6.7u to=7u
let ioff_na = ioff*1e9

echo "start_us = $&start_us"
echo "iref_ua = $&iref_ua"
echo "ipref_ua = $&ipref_ua"
echo "power_uw = $&power_uw"
echo "ioff_na = $&ioff_na"
.endc

.end
