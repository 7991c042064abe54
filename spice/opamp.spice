.subckt opamp inp out nbias pbias vdda vssa

* nmos pair, upper input range
xtn tn nbias vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=23 ps=23 $ four bias units, 40u
xn1 ln inp tn vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ lvt, on from inp = 0.65 v
xn2 out out tn vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ matched to xn1
xlp1 ln ln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt load keeps the pair saturated up to vdd - 0.45
xlp2 out ln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xlp1

* pmos pair, lower input range
xtp tp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ four bias units, 40u
xp1 lp inp tp vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ lvt, on up to inp = 0.9 v
xp2 out out tp vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ matched to xp1
xln1 lp lp vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ load at 20u
xln2 out lp vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xln1

* output
xco out vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8p, holds vdum while the pump steers current into it

cw_ln ln vssa 2f $ wire estimate
cw_lp lp vssa 2f $ wire estimate
.ends opamp
