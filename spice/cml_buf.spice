.subckt cml_buf inp inn outp outn nbias vdda vssa
* local mirror
xref pref nbias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two bias units, 20 uA
xpd pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the current around
xpm ntail pref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xdiode ntail ntail vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:175 to the tail
cw_pref pref vssa 1f $ wire estimate
cw_ntail ntail vssa 2f $ wire estimate

* tail source
xtail tail ntail vssa vssa sky130_fd_pr__nfet_01v8 w=700 l=0.5 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.88 $ 3.5 mA for the swing into 200 ff
cw_tail tail vssa 3f $ wire estimate

* switching pair
xinp outn inp tail vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ switches fully on the tank swing, light tank load
xinn outp inn tail vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ switches fully on the tank swing, light tank load

* loads
xrp1 vdda outp vssa sky130_fd_pr__res_high_po_1p41 l=2.2 $ three in parallel make 250 ohm, pole near 2.6 ghz with the load
xrp2 vdda outp vssa sky130_fd_pr__res_high_po_1p41 l=2.2 $ load
xrp3 vdda outp vssa sky130_fd_pr__res_high_po_1p41 l=2.2 $ load
xrn1 vdda outn vssa sky130_fd_pr__res_high_po_1p41 l=2.2 $ three in parallel make 250 ohm, pole near 2.6 ghz with the load
xrn2 vdda outn vssa sky130_fd_pr__res_high_po_1p41 l=2.2 $ load
xrn3 vdda outn vssa sky130_fd_pr__res_high_po_1p41 l=2.2 $ load
.ends cml_buf
