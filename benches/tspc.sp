tspc bench: speed of the first 2/3 cell in both moduli, clocked through the divider buffer

.option num_threads=1
.option method=trap

.include spice/div_buf.spice
.include spice/div23_cmos.spice

.param period=400p
.param swallow=0
vdd vdd 0 {vdd}

* input clock from the tank through the divider buffer
* The 120 ohm per side stands for the tank at resonance, as in the divider bench.
vtankp tankp_src 0 sin(0.9 0.7 {1/period} 0 0 0)
vtankn tankn_src 0 sin(0.9 0.7 {1/period} 0 0 180)
rtankp tankp_src tankp 120
rtankn tankn_src tankn 120
xbuf tankp tankn clk vdd 0 div_buf
cw_clk clk 0 5f $ top-level wire, buffer to first divider cell

* p of each cell from the output stage of its capture latch, held
vp_first p_first_in 0 {vdd*(1 - swallow)}
xpp_first p_first p_first_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the divider's p drivers
xpn_first p_first p_first_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the divider's p drivers
vp_rest p_rest_in 0 {vdd}
xpp_rest p_rest p_rest_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the divider's p drivers
xpn_rest p_rest p_rest_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the divider's p drivers
cw_p_first p_first 0 1f $ wire estimate
cw_p_rest p_rest 0 2f $ wire estimate

* first cell, second cell and the second cell's own next stage
* The second cell's mod_in is held high, so it arms a swallow in every other output period of the first cell.
xdut clk p_first mod1 out0 mod0 vdd 0 div23_tspc
x1 out0 p_rest vdd out1 mod1 vdd 0 div23_cmos
x2 out1 p_rest vdd out2 mod2 vdd 0 div23_cmos
cw_out0 out0 0 2f $ wire estimate, as in the divider
cw_mod1 mod1 0 2f $ wire estimate, as in the divider
cw_out1 out1 0 2f $ wire estimate, as in the divider
cw_out2 out2 0 2f $ wire estimate, as in the divider
cw_mod2 mod2 0 3f $ wire estimate, as in the divider

* mod_out into the fdiv buffer, as in the divider
xf1 fdivb mod0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the divider's fdiv buffer
xf2 fdivb mod0 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ as the divider's fdiv buffer
xf3 fdiv fdivb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ as the divider's fdiv buffer
xf4 fdiv fdivb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the divider's fdiv buffer
cw_mod0 mod0 0 1f $ wire estimate, as in the divider
cw_fdivb fdivb 0 0.5f $ wire estimate, as in the divider
cw_fdiv fdiv 0 15f $ route and phase detector input, as in the divider bench

* The cell's dynamic nodes float at DC while clk rests high, and at the cold fast corner
* leakage no longer pins them. 1 Gohm from every node to ground gives the operating point a
* unique solution.
.option rshunt=1e9

.control
set noaskquit
save v(out0) v(out1) v(vdd)

* frequency grid, 2.0 GHz and 160 steps of 50 MHz to 10 GHz
let fstart = 2.0
let fstep = 0.05
let steps = 160

* settling input periods, judged output periods of each cell, slip allowed in input periods
let settle = 24
let judged0 = 16
let judged1 = 8
let slack = 0.15
let fmax = vector(2)

* the first run of each modulus sits at the grid's foot, then up to eight bisection steps
let swallow = 0
repeat 2
  alterparam swallow = $&swallow
  let lo = -1
  let hi = steps
  let run = 0
  repeat 9
    let index = floor((lo + hi)/2)
    if run = 0
      let index = 0
    end
    if hi - lo le 1
      break
    end
    let freq = (fstart + fstep*index)*1e9
    let per = 1/freq
    let tstep = per/50

    * 48 periods hold the second cell's first edge and 8 periods of 5 after it
    let tstop = (settle + 48)*per
    let tsettle = settle*per
    set per = "$&per"
    alterparam period = $&per
    reset
    tran $&tstep $&tstop

    * count against the period as the source got it, rounded in the string
    let per = $per
    let vh = v(vdd)[0]/2
    set vh = "$&vh"

    * first cell: 2 input periods each, or 3 and 2 in turn
    let edges = vector(judged0 + 1)
    let found0 = 0
    let k = 0
    while k le judged0
      let tedge = -1
      let kk = k + 1
      meas tran tedge when v(out0)=$vh rise=$&kk td=$&tsettle
      if tedge gt tsettle
        let edges[k] = tedge
        let found0 = found0 + 1
      end
      let k = k + 1
    end
    let good0 = 0
    let slip0 = -1
    if found0 = judged0 + 1
      let last = judged0
      let before = judged0 - 1
      let periods = (edges[1,$&last] - edges[0,$&before])/per
      let counts = floor(periods + 0.5)
      let slip0 = vecmax(abs(periods - counts))
      let first = judged0 - 2
      let pairs = counts[1,$&before] + counts[0,$&first]
      let good0 = (slip0 lt slack) and (vecmin(counts) eq 2) and (vecmax(counts) eq 2 + swallow)
      let good0 = good0 and (vecmin(pairs) eq 4 + swallow) and (vecmax(pairs) eq 4 + swallow)
    end

    * second cell: 4 or 5 input periods each
    let edges = vector(judged1 + 1)
    let found1 = 0
    let k = 0
    while k le judged1
      let tedge = -1
      let kk = k + 1
      meas tran tedge when v(out1)=$vh rise=$&kk td=$&tsettle
      if tedge gt tsettle
        let edges[k] = tedge
        let found1 = found1 + 1
      end
      let k = k + 1
    end
    let good1 = 0
    let slip1 = -1
    if found1 = judged1 + 1
      let last = judged1
      let before = judged1 - 1
      let periods = (edges[1,$&last] - edges[0,$&before])/per
      let counts = floor(periods + 0.5)
      let slip1 = vecmax(abs(periods - counts))
      let good1 = (slip1 lt slack) and (vecmin(counts) eq 4 + swallow) and (vecmax(counts) eq 4 + swallow)
    end

    let good = good0 and good1
    let ghz = freq/1e9
    echo "p $&swallow, $&ghz GHz: first cell $&found0 edges, slip $&slip0, second cell $&found1 edges, slip $&slip1, pass $&good"
    if run = 0
      if good = 0
        break
      end
      let lo = 0
    else
      if good
        let lo = index
      else
        let hi = index
      end
    end
    let run = run + 1
  end

  let fmax[swallow] = 0
  if lo ge 0
    let fmax[swallow] = fstart + fstep*lo
  end
  let swallow = swallow + 1
end

let fmax_div2 = fmax[0]
let fmax_div3 = fmax[1]
let fmax_both = vecmin(fmax)
echo "fmax_div2_ghz = $&fmax_div2"
echo "fmax_div3_ghz = $&fmax_div3"
echo "fmax_ghz = $&fmax_both"
.endc
.end
