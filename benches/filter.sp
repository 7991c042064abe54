loop filter from the pump output to the control voltage, loaded as in the closed loop
vvdda vdda 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
voff off_s 0 0
roff off_s off 1k
vhigh high_s 0 {vdd}
rhigh high_s high 1k

* test current, and icp held at mid-level
* an ideal inductor holds icp at mid-level at dc and is open at every ac frequency; the 10 meg
* resistor it replaces let the idle pump's 100 na of leakage lift vctrl to 1.43 v at ff, 125 c, 1.71 v
iin 0 icp dc 0 ac 1
lhold icp icp_ref 1e9
vhold icp_ref 0 {vdd/2}

* filter, ladder released
xfilter icp vctrl c1top 0 filter
xladder off off off off off off off vctrl c1top vdda 0 ladder

* pump idle with its reference, and the op-amp on icp
xbias en nbias pbias vdda 0 bias
xref en nbias pbias iu vdda 0 pump_ref
xdac off off off off off iu icp_ref_dac vdda 0 pump_dac
xpump off high off high icp_ref_dac icp vdum vdda 0 pump
xopamp icp vdum nbias pbias vdda 0 opamp

* oscillator at rest behind a sense source, so that its own load on vctrl is known apart
vsense vctrl vctrl_core dc 0
xcore tankp tankn vctrl_core en nbias pbias vdda 0 vco_core
xbank tankp tankn off off off off vdda 0 vco_bank
xcoil tankp tankn ct coil

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let held = v(vctrl)
echo "vctrl_dc_v = $&held"
ac dec 20 1k 1g
wrdata filter_ac.txt v(icp) v(vctrl) i(vsense)
let points = length(frequency)
echo "ac_points = $&points"
.endc
.end
