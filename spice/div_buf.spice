.subckt div_buf inp inn clk vdda vssa
* tank coupling
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff, ten times the inverter input
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 ff, matches the live side

* first stage, self-biased
xip1 ap gp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip point near vdd/2
xin1 ap gp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the tank
xfp gp ap vssa sky130_fd_pr__res_high_po_1p41 l=100 $ 23 kohm, corner far below the band
xip2 an gn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the live side
xin2 an gn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the live side
xfn gn an vssa sky130_fd_pr__res_high_po_1p41 l=100 $ same as the live side
cw_gp gp vssa 1f $ wire estimate
cw_gn gn vssa 1f $ wire estimate
cw_ap ap vssa 1f $ wire estimate
cw_an an vssa 1f $ wire estimate

* second stage
xpp2 bp ap vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fanout of two
xnp2 bp ap vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout of two
xpn2 bn an vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as the live side
xnn2 bn an vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the live side
cw_bp bp vssa 1f $ wire estimate
cw_bn bn vssa 1f $ wire estimate

* clock driver
xpd clk bp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ drives the tspc clock input
xnd clk bp vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the tspc clock input
.ends div_buf
