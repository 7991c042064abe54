.subckt pump_ref en nbias pbias iu vdda vssa

* enable
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small logic inverter
xinvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter

* vdd/4 divider
xsw top enb vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ under 0.2 % of the divider when on
xrd1 top d1 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ resistor unit, six above the tap
xrd2 d1 d2 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ resistor unit
xrd3 d2 d3 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ resistor unit
xrd4 d3 d4 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ resistor unit
xrd5 d4 d5 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ resistor unit
xrd6 d5 tap vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ resistor unit
xrd7 tap d7 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ resistor unit, two below the tap
xrd8 d7 vssa vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ resistor unit

* error amplifier
xtail tail pbias vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one bias unit, 10u
xinp load tap tail vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=5.8 pd=42 ps=42 $ standard vt lifts the tail so the output reaches the gate of xout
xinn gate sense tail vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=5.8 pd=42 ps=42 $ matched to xinp
xld1 load load vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long load for low systematic offset
xld2 gate load vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xld1
xcc gate vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5p, dominant pole well below the follower pole
xoff gate enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output off while disabled

* output device and r_ref
xout iu gate sense vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt keeps its gate within the amplifier swing
xrr1 sense r1 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ r_ref, eight resistor units, 48k
xrr2 r1 r2 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ r_ref unit
xrr3 r2 r3 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ r_ref unit
xrr4 r3 r4 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ r_ref unit
xrr5 r4 r5 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ r_ref unit
xrr6 r5 r6 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ r_ref unit
xrr7 r6 r7 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ r_ref unit
xrr8 r7 vssa vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ r_ref unit

cw_enb enb vssa 1f $ wire estimate
cw_gate gate vssa 2f $ wire estimate
cw_sense sense vssa 3f $ wire estimate
cw_tap tap vssa 3f $ wire estimate
.ends pump_ref
