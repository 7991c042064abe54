div bench: multi-modulus divider speed, fdiv delay and p sampling margin

.option method=trap
.option num_threads=1
.option klu

* bench counter flop, toggles on the rising edge of clk
.subckt bench_toggle clk q qb vdd vss
xc1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock inverter
xc2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock inverter
xa1 qb clkb master vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master gate
xa2 qb clk master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master gate
xa3 masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master inverter
xa4 masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master inverter
xa5 master masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xa6 master masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xa7 masterb clk slave vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave gate
xa8 masterb clkb slave vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slave gate
xa9 q slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter
xa10 q slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output inverter
xa11 slave q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xa12 slave q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xa13 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback inverter
xa14 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback inverter
.ends bench_toggle

.subckt bench_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ modulator output stage
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ modulator output stage
.ends bench_inv

.include spice/mmd.spice

.param period=400p
vdd vdd 0 {vdd}

* input clock from the tank through the divider buffer
* The 120 ohm per side stands for the tank at resonance, about Q times the coil reactance shared by the two sides.
vtankp tankp_src 0 sin(0.9 0.7 {1/period} 0 0 0)
vtankn tankn_src 0 sin(0.9 0.7 {1/period} 0 0 180)
rtankp tankp_src tankp 120
rtankn tankn_src tankn 120
xbuf tankp tankn clk vdd 0 div_buf
cw_clk clk 0 5f $ top-level wire, buffer to first divider cell

xdut clk p0 p1 p2 p3 fdiv vdd 0 mmd

* fdiv load, top-level wire and phase detector input
* The two gates stand for the fb pin of the phase detector, whose rising-edge charge gave 6.7 fF at tt.
cw_fdiv fdiv 0 10f $ top-level wire, divider to phase detector
xfbp vdd fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the detector's fb pull-up
xfbn 0 fdiv 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as the detector's fb foot, widened to its measured charge

* modulator stand-in, a ripple counter on fdiv steps p through 0 to 15
xt0 fdiv c0 c0b vdd 0 bench_toggle
xt1 c0b c1 c1b vdd 0 bench_toggle
xt2 c1b c2 c2b vdd 0 bench_toggle
xt3 c2b c3 c3b vdd 0 bench_toggle
xi0 c0b p0 vdd 0 bench_inv
xi1 c1b p1 vdd 0 bench_inv
xi2 c2b p2 vdd 0 bench_inv
xi3 c3b p3 vdd 0 bench_inv

* The divider's dynamic nodes float at DC while clk rests high, and at the cold fast corner
* leakage no longer pins them, so the operating point has no unique solution. 1 Gohm from
* every node to ground gives it one and moves a 2 fF node by under 0.1 mV in a period.
.option rshunt=1e9

.control
set noaskquit
save v(clk) v(fdiv) v(xdut.mod2) v(p0) v(vdd)

* run 0 at 2.4 GHz for the delay, its movement with the modulus and the p margin,
* then two bisection steps over 2.75, 3.25 and 3.75 GHz
* Each run takes 18 fdiv edges, so that 16 intervals after the start-up edge hold every modulus.
set lo = -1
set hi = 3
set nedge = 18
let run = 0
let base_good = 0
repeat 3
  let lo = $lo
  let hi = $hi
  let mid = floor((lo + hi)/2)
  let freq = 2.75e9 + 0.5e9*mid
  if run = 0
    let freq = 2.4e9
  end
  let per = 1/freq
  let tstep = per/50
  let tstop = 450*per
  set per = "$&per"
  set freq = "$&freq"
  alterparam period = $&per
  reset
  tran $&tstep $&tstop
  let per = $per
  meas tran vsupply avg v(vdd)
  let vh = vsupply/2
  set vh = "$&vh"

  * fdiv edges, each later than the one before
  let edges = vector($nedge)
  let k = 0
  let found = 0
  let tlast = 0
  while k lt $nedge
    let tedge = -1
    let kk = k + 1
    meas tran tedge when v(fdiv)=$vh rise=$&kk
    if tedge gt tlast
      let edges[k] = tedge
      let tlast = tedge
      let found = found + 1
    end
    let k = k + 1
  end

  * every interval a whole number of periods, one more than the last
  let good = 0
  if found = $nedge
    let good = 1
    let modulus = floor((edges[2] - edges[1])/per + 0.5)
    let k = 1
    while k lt $nedge - 1
      let count = (edges[k + 1] - edges[k])/per
      let expect = modulus + 1 - 16*(modulus gt 30.5)
      let modulus = floor(count + 0.5)
      if abs(count - modulus) gt 0.25
        let good = 0
      end
      if k gt 1
        if modulus ne expect
          let good = 0
        end
      end
      if modulus lt 16
        let good = 0
      end
      if modulus gt 31
        let good = 0
      end
      let k = k + 1
    end
  end
  echo "run $&run at $freq Hz, fdiv edges $&found, pass $&good"

  if run = 0
    let base_good = good

    * fdiv delay from the clock edge that launches it
    meas tran tc0 when v(clk)=$vh rise=2
    let tf = edges[1]
    let tclk = tc0 + per*floor((tf - tc0)/per)
    let fdiv_delay = (tf - tclk)*1e12
    echo "fdiv_delay_ps = $&fdiv_delay"

    * fdiv edge against the clock grid over the 16 moduli, peak to peak
    if good
      let last = $nedge - 1
      let offset = edges - edges[1] - per*floor((edges - edges[1])/per + 0.5)
      let steady = offset[1,$&last]
      let pattern = (vecmax(steady) - vecmin(steady))*1e12
      echo "fdiv_pattern_ps = $&pattern"
    end

    * p is captured on the rise of mod2 at a fixed time before fdiv, so the worst margin is at modulus 16
    meas tran tcapture when v(xdut.mod2)=$vh rise=1 td=$&tf
    meas tran tnext when v(fdiv)=$vh rise=1 td=$&tcapture
    let p_margin = (16*per - (tnext - tcapture))*1e9 - 5
    meas tran tp when v(p0)=$vh cross=1 td=$&tf
    let p_settle = (tp - tf)*1e9
    echo "p_margin_ns = $&p_margin"
    echo "p_settle_ns = $&p_settle"
  else
    if good
      set lo = "$&mid"
    else
      set hi = "$&mid"
    end
  end
  let run = run + 1
end

* highest frequency that passed, 0 if none did
let fmax = 2.75 + 0.5*$lo
if $lo lt 0
  let fmax = 2.4*base_good
end
echo "fmax_ghz = $&fmax"
.endc
.end
