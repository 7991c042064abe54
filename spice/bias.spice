.subckt bias en nbias pbias vdda vssa

* enable inverter
xinvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic device
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
cw_enb enb vssa 1f $ wire estimate

* core
xmn1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nbias reference device, 2 uA/um
xmn2 pbias nbias nsrc vssa sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ four xmn1 units for a beta ratio of 4
xrs nsrc vssa vssa sky130_fd_pr__res_high_po_1p41 l=27.9 $ sets 10 uA in xmn1 at tt
cw_nsrc nsrc vssa 2f $ wire estimate
xmp3 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pbias reference device, 1 uA/um
xmp4 nbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmp3 for a 1:1 mirror

* disable
xmoff_p pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the pbias load within 20 ns
xmoff_n nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the nbias load within 20 ns

* start-up
xmsu kick enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for a pull-up near 1 uA
xmkd kick enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick device off when disabled
xmsn kick nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks several times the pull-up current
xmst pbias kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak kick keeps the overshoot near 30 %
cw_kick kick vssa 1f $ wire estimate

.ends bias
