loop filter impedance, pump current to control voltage, with the varactor load
vvdda vdda 0 {vdd}
iin 0 icp dc 0 ac 1
xfilter icp vctrl c1top 0 filter
rhold c1top c1top_ref 1g
vhold c1top_ref 0 {vdd/2}

* oscillator at rest so the varactors load vctrl at mid-level
ven en 0 {vdd}
xbias en nbias pbias vdda 0 bias
xcore tankp tankn vctrl en nbias pbias vdda 0 vco_core
xbank tankp tankn 0 0 0 0 vdda 0 vco_bank
xcoil tankp tankn ct coil

.ac dec 40 1k 1g
.control
run
wrdata filter_ac.txt v(vctrl)
let points = length(frequency)
echo "ac_points = $&points"
.endc
.end
