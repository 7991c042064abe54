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

* The counter starts at 15 at every corner, where the operating point would pick a state of
* its own, so that the first intervals are 31, the wrap to 16, where every p bit falls, and 17.
* The first flop's master is set as well, because fdiv can rest high and hold it closed.
.ic v(c0)={vdd} v(c1)={vdd} v(c2)={vdd} v(c3)={vdd} v(xt0.master)={vdd}

* The divider's dynamic nodes float at DC while clk rests high, and at the cold fast corner
* leakage no longer pins them, so the operating point has no unique solution. 1 Gohm from
* every node to ground gives it one and moves a 2 fF node by under 0.1 mV in a period.
.option rshunt=1e9
