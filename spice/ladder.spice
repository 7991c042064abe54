.subckt ladder en sel0 sel1 sel2 sel3 sel4 force vctrl c1top vdda vssa
* enable switches
xpen top enb vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=11.6 pd=99 ps=99 $ about 25 ohm, 1.5 % of the string
xnen n0 en vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=26 ps=26 $ about 20 ohm, matches the top switch
xpeni enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static inverter
xneni enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static inverter

* string of eight 200 ohm segments
xr1 n0 n1 vssa sky130_fd_pr__res_high_po_5p73 l=2.25 $ 200 ohm, 1.1 ma string keeps the 2/8 tap stiff into c1
xr2 n1 n2 vssa sky130_fd_pr__res_high_po_5p73 l=2.25 $ segment
xr3 n2 n3 vssa sky130_fd_pr__res_high_po_5p73 l=2.25 $ segment
xr4 n3 n4 vssa sky130_fd_pr__res_high_po_5p73 l=2.25 $ segment
xr5 n4 n5 vssa sky130_fd_pr__res_high_po_5p73 l=2.25 $ segment
xr6 n5 n6 vssa sky130_fd_pr__res_high_po_5p73 l=2.25 $ segment
xr7 n6 n7 vssa sky130_fd_pr__res_high_po_5p73 l=2.25 $ segment
xr8 n7 top vssa sky130_fd_pr__res_high_po_5p73 l=2.25 $ segment

* tap select, taps 2/8 to 6/8
xps0 n2 sel0b tap vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ about 150 ohm per gate at mid-level
xns0 n2 sel0 tap vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=13 ps=13 $ same as the pmos side
xps1 n3 sel1b tap vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ as tap 2/8
xns1 n3 sel1 tap vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=13 ps=13 $ as tap 2/8
xps2 n4 sel2b tap vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ as tap 2/8
xns2 n4 sel2 tap vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=13 ps=13 $ as tap 2/8
xps3 n5 sel3b tap vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ as tap 2/8
xns3 n5 sel3 tap vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=13 ps=13 $ as tap 2/8
xps4 n6 sel4b tap vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ as tap 2/8
xns4 n6 sel4 tap vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=13 ps=13 $ as tap 2/8

* force gates to c1 and vctrl
xpfc tap forceb c1top vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ charges c1, tau with the string under 150 ns
xnfc tap force c1top vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=13 ps=13 $ same
xpfv tap forceb vctrl vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ vctrl sees only c3, small gate keeps leakage low
xnfv tap force vctrl vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same

* control inverters
xpi0 sel0b sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static inverter
xni0 sel0b sel0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static inverter
xpi1 sel1b sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static inverter
xni1 sel1b sel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static inverter
xpi2 sel2b sel2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static inverter
xni2 sel2b sel2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static inverter
xpi3 sel3b sel3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static inverter
xni3 sel3b sel3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static inverter
xpi4 sel4b sel4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static inverter
xni4 sel4b sel4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static inverter
xpif forceb force vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ static inverter
xnif forceb force vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ static inverter

cw_tap tap vssa 15f $ wire estimate, tap bus
.ends ladder
