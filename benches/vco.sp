vco bench: band coverage, overlap, gain and output swing of the loaded oscillator

* supplies, one per block for the power figures
vcore vdd_core 0 {vdd}
vbank vdd_bank 0 {vdd}
vcml vdd_cml 0 {vdd}
vdiv vdd_div 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vbias vdd_bias 0 {vdd}

* enable and bias
ven en_src 0 {vdd}
ren en_src en 1k
xbias en nbias pbias vdd_bias 0 bias

* control voltage through a source resistance, with the filter's own c3 plate
vctl vc_src 0 0.9
vstep vc_step vc_src dc 0 ac 0
rctl vc_step vctrl 1k
xc3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
vsense vctrl vctrl_core 0

* bank code
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* oscillator
xcore tankp tankn vctrl_core en nbias pbias vdd_core 0 vco_core
xbank tankp tankn b0 b1 b2 b3 vdd_bank 0 vco_bank
xcoil tankp tankn ct coil

* output buffer into its pads
xcml tankp tankn clkp clkn nbias vdd_cml 0 cml_buf
cloadp clkp 0 200f
cloadn clkn 0 200f

* divider path, first 2/3 cell dividing by two
xdbuf tankp tankn clk vdd_div 0 div_buf
xtspc clk vdd_tspc 0 dout dmod vdd_tspc 0 div23_tspc
cw_dout dout 0 5f
cw_dmod dmod 0 2f

* a small start imbalance, since a larger one jolted the coil and stalled the step at ss
.ic v(tankp)=1.05 v(tankn)=0.95
* gear, because trap rang on the tspc dynamic nodes and collapsed the step
.option method=gear num_threads=1
.tran 7p 10n 0 7p

.control
set noaskquit
save vdd_core vctrl_core tankp tankn xcore.mp xcore.mn clkp clkn vsense#branch vcore#branch vbank#branch vcml#branch vdiv#branch vtspc#branch vbias#branch
op
let vddv = v(vdd_core)
let flo = vector(16)*0
let fhi = vector(16)*0
let swing = 0
let vxmax = 0
let vtmax = 0
set base = $curplot

* 16 bands at both ends of the control range
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kk = $k
  let bit0 = vddv*(kk - 2*floor(kk/2))
  let bit1 = vddv*(floor(kk/2) - 2*floor(kk/4))
  let bit2 = vddv*(floor(kk/4) - 2*floor(kk/8))
  let bit3 = vddv*floor(kk/8)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  foreach side 0 1
    setplot $base
    let vcv = 0.45 + $side*(vddv - 0.9)
    alter vctl dc = $&vcv
    tran 7p 10n 0 7p
    let d = v(tankp) - v(tankn)
    let t0 = 0
    let t1 = 0
    meas tran t0 when d=0 rise=1 from=6.5e-9
    meas tran t1 when d=0 rise=7 from=6.5e-9
    let fr = 0
    if t1 > t0
      let fr = 6/(t1 - t0)/1e9
    end
    set frs = "$&fr"

    * gate voltage of every varactor against its channel and body
    let vc = v(vctrl_core)
    let vt = abs(v(tankp))
    foreach node tankp tankn
      let a = abs(v($node))
      let vt = (vt + a + abs(vt - a))/2
      let a = abs(v($node) - vc)
      let vt = (vt + a + abs(vt - a))/2
    end
    let vx = vt
    foreach node xcore.mp xcore.mn
      let a = abs(v($node))
      let vx = (vx + a + abs(vx - a))/2
      let a = abs(v($node) - vc)
      let vx = (vx + a + abs(vx - a))/2
    end
    meas tran vxrun max vx from=6.5e-9
    meas tran vtrun max vt from=6.5e-9
    set vxs = "$&vxrun"
    set vts = "$&vtrun"
    if $k = 0
      let dout = v(clkp) - v(clkn)
      meas tran omax max dout from=8e-9
      meas tran omin min dout from=8e-9
      let sw = (omax - omin)*1000
      set sws = "$&sw"
    end
    set tp = $curplot
    setplot $base
    if $vxs > vxmax
      let vxmax = $vxs
    end
    if $vts > vtmax
      let vtmax = $vts
    end
    if $side = 0
      let flo[$k] = $frs
    else
      let fhi[$k] = $frs
      if $k = 0
        let swing = $sws
      end
    end
    destroy $tp
    setplot $base
  end
end

* range and overlap
let fmin = vecmin(flo)
let fmax = vecmax(fhi)
let ov = vector(15)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let a = $k
  let b = $k + 1
  let stp = (flo[a] - flo[b] + fhi[a] - fhi[b])/2
  let ov[a] = -100
  if stp > 0
    let ov[a] = 100*(fhi[b] - flo[a])/stp
  end
end
let ovmin = vecmin(ov)

* band nearest 2.37 ghz at mid-level
let fc = abs((flo + fhi)/2 - 2.37)
let kc = 0
let best = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let a = $k
  if fc[a] < best
    let best = fc[a]
    let kc = a
  end
end
let bit0 = vddv*(kc - 2*floor(kc/2))
let bit1 = vddv*(floor(kc/2) - 2*floor(kc/4))
let bit2 = vddv*(floor(kc/4) - 2*floor(kc/8))
let bit3 = vddv*floor(kc/8)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vb3 dc = $&bit3

* ladder levels 2/8 to 6/8 of vdd, then mid-level -0.2, -0.1, +0.1, +0.2 V
let lev = vector(9)*0
let lev[0] = vddv*2/8
let lev[1] = vddv*3/8
let lev[2] = vddv*4/8
let lev[3] = vddv*5/8
let lev[4] = vddv*6/8
let lev[5] = vddv/2 - 0.2
let lev[6] = vddv/2 - 0.1
let lev[7] = vddv/2 + 0.1
let lev[8] = vddv/2 + 0.2
let fl = vector(9)*0
let pw = vector(6)*0
foreach j 0 1 2 3 4 5 6 7 8
  setplot $base
  let vcv = lev[$j]
  alter vctl dc = $&vcv
  tran 7p 10n 0 7p
  let d = v(tankp) - v(tankn)
  let t0 = 0
  let t1 = 0
  meas tran t0 when d=0 rise=1 from=6.5e-9
  meas tran t1 when d=0 rise=7 from=6.5e-9
  let fr = 0
  if t1 > t0
    let fr = 6/(t1 - t0)/1e9
  end
  set frs = "$&fr"
  if $j = 2
    meas tran icore avg vcore#branch from=6.5e-9
    meas tran ibank avg vbank#branch from=6.5e-9
    meas tran icml avg vcml#branch from=6.5e-9
    meas tran idiv avg vdiv#branch from=6.5e-9
    meas tran itspc avg vtspc#branch from=6.5e-9
    meas tran ibias avg vbias#branch from=6.5e-9
    set ps0 = "$&icore"
    set ps1 = "$&ibank"
    set ps2 = "$&icml"
    set ps3 = "$&idiv"
    set ps4 = "$&itspc"
    set ps5 = "$&ibias"
  end
  set tp = $curplot
  setplot $base
  let fl[$j] = $frs
  if $j = 2
    let pw[0] = -1000*vddv*$ps0
    let pw[1] = -1000*vddv*$ps1
    let pw[2] = -1000*vddv*$ps2
    let pw[3] = -1000*vddv*$ps3
    let pw[4] = -1000*vddv*$ps4
    let pw[5] = -1000*vddv*$ps5
  end
  destroy $tp
  setplot $base
end

* varactor load on the control node, small signal at 1 MHz around mid-level
setplot $base
let vcv = vddv/2
alter vctl dc = $&vcv
alter @vstep[acmag] = 1
ac lin 1 1e6 1e6
let cv = imag(vsense#branch)/(2*pi*1e6)/mag(v(vctrl_core))*1e15
set cvs = "$&cv"
set tp = $curplot
setplot $base
let cvar = $cvs
destroy $tp
setplot $base

* gain and its flatness
let s5 = (-2*fl[0] - fl[1] + fl[3] + 2*fl[4])/10/(vddv/8)*1000
let kvco = (fl[7] - fl[6])/0.2*1000
let klo = (fl[2] - fl[5])/0.2*1000
let khi = (fl[8] - fl[2])/0.2*1000
let dlo = 100*(klo/s5 - 1)
let dhi = 100*(khi/s5 - 1)
let span = (fl[4] - fl[0])*1e9*10e-6/31
let fbest = fl[2]

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&ovmin"
echo "out_swing_mv = $&swing"
echo "kvco_band = $&kc"
echo "kvco_band_mid_ghz = $&fbest"
echo "kvco_mhz_v = $&kvco"
echo "kvco_slope5_mhz_v = $&s5"
echo "kvco_local_low_pct = $&dlo"
echo "kvco_local_high_pct = $&dhi"
echo "span_counts = $&span"
echo "cvar_ff = $&cvar"
echo "varactor_max_v = $&vxmax"
echo "varactor_tank_max_v = $&vtmax"
let p = pw[0]
echo "power_vco_core_mw = $&p"
let p = pw[1]
echo "power_vco_bank_mw = $&p"
let p = pw[2]
echo "power_cml_buf_mw = $&p"
let p = pw[3]
echo "power_div_buf_mw = $&p"
let p = pw[4]
echo "power_div23_tspc_mw = $&p"
let p = pw[5]
echo "power_bias_mw = $&p"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let a = $k
  let x = flo[a]
  let y = fhi[a]
  if a < 10
    echo "f_b0{$k}_lo_ghz = $&x"
    echo "f_b0{$k}_hi_ghz = $&y"
  else
    echo "f_b{$k}_lo_ghz = $&x"
    echo "f_b{$k}_hi_ghz = $&y"
  end
end
.endc
.end
