.subckt opamp inp out nbias pbias vdda vssa

* nmos pair, upper input range
* The pump's own feedforward carries Icp through vdum in each one-sided pulse, so the tails only trim the rest and follow icp between pulses.
xtn tn nbias vssa vssa sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=7.25 pd=58 ps=58 $ ten bias units, 100u
xn1 ln inp tn vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=115 ps=115 $ lvt, on from inp = 0.65 v
xn2 out out tn vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=115 ps=115 $ matched to xn1
xlp1 ln ln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=7.25 as=7.25 pd=58 ps=58 $ lvt load keeps the pair saturated up to vdd - 0.45
xlp2 out ln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=7.25 as=7.25 pd=58 ps=58 $ matched to xlp1

* pmos pair, lower input range
xtp tp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=108 ps=108 $ ten bias units, 100u
xp1 lp inp tp vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=29 pd=215 ps=215 $ lvt, on up to inp = 0.9 v
xp2 out out tp vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=29 pd=215 ps=215 $ matched to xp1
xln1 lp lp vssa vssa sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=3.6 as=3.6 pd=30 ps=30 $ load at 50u
xln2 out lp vssa vssa sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=3.6 as=3.6 pd=30 ps=30 $ matched to xln1

* output
xco out vssa sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5p, dominant pole; with it vdum ramps with icp on 4.4p when the pump's copies give 1.5 icp

cw_ln ln vssa 6f $ wire estimate
cw_lp lp vssa 6f $ wire estimate
.ends opamp
