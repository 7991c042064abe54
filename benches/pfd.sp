phase detector and pump charge per reference cycle
.option num_threads=1
.option method=trap


vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
ven en 0 {vdd}
xbias en nbias pbias vdd 0 bias

* clocks through a source resistance, fb offset per cycle
* fb is one oscillator period wide, as the divider gives it
vref refs 0 pwl(0 0 2.000n 0 2.040n {vdd} 7.000n {vdd} 7.040n 0 12.000n 0 12.040n {vdd} 17.000n {vdd} 17.040n 0 22.000n 0 22.040n {vdd} 27.000n {vdd} 27.040n 0 32.000n 0 32.040n {vdd} 37.000n {vdd} 37.040n 0 42.000n 0 42.040n {vdd} 47.000n {vdd} 47.040n 0 52.000n 0 52.040n {vdd} 57.000n {vdd} 57.040n 0 62.000n 0 62.040n {vdd} 67.000n {vdd} 67.040n 0)
vfb fbs 0 pwl(0 0 2.000n 0 2.040n {vdd} 2.460n {vdd} 2.500n 0 12.000n 0 12.040n {vdd} 12.460n {vdd} 12.500n 0 22.020n 0 22.060n {vdd} 22.480n {vdd} 22.520n 0 31.980n 0 32.020n {vdd} 32.440n {vdd} 32.480n 0 42.005n 0 42.045n {vdd} 42.465n {vdd} 42.505n 0 52.000n 0 52.040n {vdd} 52.460n {vdd} 52.500n 0 61.995n 0 62.035n {vdd} 62.455n {vdd} 62.495n 0)
rref refs ref 100
rfb fbs fb 100

xpfd ref fb up upb dn dnb vdig 0 pfd

* pump at code 11
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 0
xref en nbias pbias iu vdd 0 pump_ref
xdac c0 c1 c2 c3 c4 iu iu_out vdd 0 pump_dac
xpump up upb dn dnb iu_out out vdum vdd 0 pump
xop out vdum nbias pbias vdd 0 opamp

* filter and varactor load
vsense out icp 0
xfilter icp vctrl c1top 0 filter
xvar vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ stands in for the varactor, 0.5p

.ic v(vctrl)={vdd/2} v(icp)={vdd/2} v(c1top)={vdd/2} v(out)={vdd/2} v(vdum)={vdd/2}

.control
tran 5p 70n
let half = v(vdd)[0]/2
let reset_ps = -1
* widths from the sixth rising edge to the next fall, whatever state the operating point left
meas tran uprise when v(up)=$&half rise=6
meas tran dnrise when v(dn)=$&half rise=6
meas tran upw trig v(up) val=$&half rise=6 targ v(up) val=$&half fall=1 td=$&uprise
meas tran dnw trig v(dn) val=$&half rise=6 targ v(dn) val=$&half fall=1 td=$&dnrise
let reset_ps = 1e12*(upw + dnw)/2
echo "reset_ps = $&reset_ps"
let ipfd = 0
meas tran ipfd avg i(vdig) from=10n to=70n
let pfd_ua = -1e6*ipfd
echo "pfd_supply_ua = $&pfd_ua"
set names = ( warm0 warm1 plus20 minus20 plus5 zero minus5 )
set k = 1
foreach start 0n 10n 20n 30n 40n 50n 60n
  set name = $names[$k]
  let next = $k + 1
  set k = "$&next"
  let q = 0
  meas tran q integ i(vsense) from=$start to={$start + 10n}
  let q_fc = 1e15*q
  echo "charge_{$name}_fc = $&q_fc"
end
.endc
.end
