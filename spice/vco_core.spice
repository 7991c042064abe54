.subckt vco_core outp outn vctrl en nbias pbias vdda vssa
* enable inverter
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter, minimum
xinvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter, minimum
cw_enb enb vssa 1f $ wire estimate

* local mirror
xref mref pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two bias units, 20 uA
xrefen ntail enb mref vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, small drop at 20 uA
xdiode ntail ntail vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:225 to the tail
xoff ntail enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off when disabled
cw_mref mref vssa 1f $ wire estimate
cw_ntail ntail vssa 2f $ wire estimate

* tail source
xtail tail ntail vssa vssa sky130_fd_pr__nfet_01v8 w=900 l=0.5 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.68 $ 4.6 mA at 225 times the diode, wide for headroom
cw_tail tail vssa 5f $ wire estimate

* cross-coupled pairs
xnp outp outn tail vssa sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ lvt for headroom over the tail, gm margin over 2 at ss in band 15
xnn outn outp tail vssa sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ lvt for headroom over the tail, gm margin over 2 at ss in band 15
xpp outp outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=29.725 pd=205.8 ps=211.09 $ lvt for headroom, sets the common mode near 1 V
xpn outn outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=29.725 pd=205.8 ps=211.09 $ lvt for headroom, sets the common mode near 1 V

* varactors
* nmos inversion varactors with the gate on the tank keep every junction on the quiet vctrl, where a pmos source on the tank would forward-bias into its well
* gain peaks near 0.45 V (thin oxide on the tank) and 1.45 V (native at 7/11 of vdd) add up to a flat gain
xvlp vctrl outp vctrl vssa sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12 $ thin oxide, the long gate moves its gain peak down to 0.45 V
xvln vctrl outn vctrl vssa sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12 $ thin oxide, the long gate moves its gain peak down to 0.45 V
xcp1 outp mp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ coupling, over six times the slice
xcp2 outp mp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ coupling, over six times the slice
xcp3 outp mp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ coupling, over six times the slice
xcp4 outp mp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ coupling, over six times the slice
xcn1 outn mn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ coupling, over six times the slice
xcn2 outn mn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ coupling, over six times the slice
xcn3 outn mn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ coupling, over six times the slice
xcn4 outn mn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ coupling, over six times the slice
xvmp vctrl mp vctrl vssa sky130_fd_pr__nfet_03v3_nvt w=520 l=0.5 nf=52 ad=75.4 as=78.3 pd=535.08 ps=555.66 $ native, 10 um fingers at the shortest gate for q, weight fitted for a flat gain
xvmn vctrl mn vctrl vssa sky130_fd_pr__nfet_03v3_nvt w=520 l=0.5 nf=52 ad=75.4 as=78.3 pd=535.08 ps=555.66 $ native, 10 um fingers at the shortest gate for q, weight fitted for a flat gain
xrmp mp vtap vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ 6 kohm, light load on the tank
xrmn mn vtap vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ 6 kohm, light load on the tank
cw_mp mp vssa 2f $ wire estimate
cw_mn mn vssa 2f $ wire estimate

* coupled slice bias
xrt1 vdda vt1 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ four units over seven set 7/11 of vdd
xrt2 vt1 vt2 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrt3 vt2 vt3 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrt4 vt3 vtap vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrb1 vtap vb1 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrb2 vb1 vb2 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrb3 vb2 vb3 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrb4 vb3 vb4 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrb5 vb4 vb5 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrb6 vb5 vb6 vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
xrb7 vb6 vssa vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ divider unit
.ends vco_core
