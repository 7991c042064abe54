.subckt opamp inp out nbias pbias vdda vssa

* nmos pair, upper input range
* Each tail is three times the first cut, so that vdum follows the ripple that every pump pulse puts on icp.
xtn tn nbias vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=8.7 as=8.7 pd=69 ps=69 $ twelve bias units, 120u
xn1 ln inp tn vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=69 ps=69 $ lvt, on from inp = 0.65 v
xn2 out out tn vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=69 ps=69 $ matched to xn1
xlp1 ln ln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=4.35 as=4.35 pd=35 ps=35 $ lvt load keeps the pair saturated up to vdd - 0.45
xlp2 out ln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=4.35 as=4.35 pd=35 ps=35 $ matched to xlp1

* pmos pair, lower input range
xtp tp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=129 ps=129 $ twelve bias units, 120u
xp1 lp inp tp vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=129 ps=129 $ lvt, on up to inp = 0.9 v
xp2 out out tp vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=129 ps=129 $ matched to xp1
xln1 lp lp vssa vssa sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.2 as=2.2 pd=18 ps=18 $ load at 60u
xln2 out lp vssa vssa sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.2 as=2.2 pd=18 ps=18 $ matched to xln1

* output
xco out vssa sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9p, takes the steered current while the pairs slew

cw_ln ln vssa 4f $ wire estimate
cw_lp lp vssa 4f $ wire estimate
.ends opamp
