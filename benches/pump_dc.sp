pump reference, dac and pump dc currents
.option num_threads=1


vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en nbias pbias vdd 0 bias

xref en nbias pbias iu_ref vdd 0 pump_ref
viu iu iu_ref 0
xdac c0 c1 c2 c3 c4 iu iu_out vdd 0 pump_dac
xpump up upb dn dnb iu_out vctrl vdum vdd 0 pump
xop vctrl vdum nbias pbias vdd 0 opamp

vctrl vctrl 0 dc {vdd/2} pulse({vdd/2} {vdd/2 + 0.02} 20n 10p 10p 30n 100n)

* one resistor unit, as r1 of the filter
xunit vdd unit 0 sky130_fd_pr__res_high_po_1p41 l=24.85
vunit unit 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

.control
op
let s = v(vdd)
set supply = "$&s"
let s = v(vdd)/2
set half = "$&s"
let s = v(vdd) - 0.45
set high = "$&s"
set low = 0.45

* up only
alter vup dc = $supply
alter vupb dc = 0

foreach code 0 11 31
  let bits = $code
  let v0 = $supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let v1 = $supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let v2 = $supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let v3 = $supply*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let v4 = $supply*(bits - 2*floor(bits/2))
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vctrl dc = $half
  let icp = -1
  op
  let icp = 1e6*i(vctrl)
  echo "icp_code{$code}_ua = $&icp"
end

* mismatch at the design point, code 11
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = 0

set names = ( lo mid hi )
set k = 1
foreach level $low $half $high
  set name = $names[$k]
  let next = $k + 1
  set k = "$&next"
  alter vctrl dc = $level
  alter vup dc = $supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $supply
  op
  let s = i(vctrl)
  set iup = "$&s"
  alter vup dc = 0
  alter vupb dc = $supply
  alter vdn dc = $supply
  alter vdnb dc = 0
  op
  let idn = -i(vctrl)
  let mismatch = 200*($iup - idn)/($iup + idn)
  let iup_ua = 1e6*$iup
  let idn_ua = 1e6*idn
  echo "iup_{$name}_ua = $&iup_ua"
  echo "idn_{$name}_ua = $&idn_ua"
  echo "mismatch_{$name}_pct = $&mismatch"
end

* supply current at the design point, pump idle
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = 0
alter vdnb dc = $supply
alter vctrl dc = $half
op
let iu = 1e6*i(viu)
echo "iu_ua = $&iu"
let track = 100*(32*i(viu)/i(vunit) - 1)
echo "iu_track_pct = $&track"
let isup = -1e6*(i(vsup) + i(vunit))
echo "supply_ua = $&isup"
* op-amp step of 20 mV at both ends of the input range and at mid-level, pump idle
set names = ( lo mid hi )
set k = 1
foreach level $low $half $high
  set name = $names[$k]
  let next = $k + 1
  set k = "$&next"
  let top = $level + 0.02
  alter @vctrl[pulse] = [ $level $&top 20n 10p 10p 30n 100n ]
  tran 2p 40n 0 5p
  meas tran vbefore avg v(vdum) from=18n to=20n
  meas tran vafter avg v(vdum) from=38n to=40n
  meas tran vpeak max v(vdum) from=20n to=40n
  let offset = 1e3*(vbefore - $level)
  let overshoot = 100*(vpeak - vafter)/(vafter - vbefore)
  let low10 = vbefore + 0.1*(vafter - vbefore)
  let high90 = vbefore + 0.9*(vafter - vbefore)
  meas tran t10 when v(vdum)=$&low10 rise=1 from=20n
  meas tran t90 when v(vdum)=$&high90 rise=1 from=20n
  let rise = 1e12*(t90 - t10)
  echo "opamp_offset_{$name}_mv = $&offset"
  echo "opamp_overshoot_{$name}_pct = $&overshoot"
  echo "opamp_rise_{$name}_ps = $&rise"
end
.endc
.end
