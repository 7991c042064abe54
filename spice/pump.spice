.subckt pump up upb dn dnb iu_in vctrl vdum vdda vssa

* nmos reference, self-biased cascode
* The resistor drop sets the cascode gates about one overdrive above the mirror gates, so the mirror keeps 0.45 V of output compliance.
xrn iu_in gn vssa sky130_fd_pr__res_high_po_1p41 l=3.6 $ 1.1k, 0.28 v at 253u
xcn gn iu_in pn vssa sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=11.6 pd=90 ps=90 $ cascode, matched to the dn leg
xmn pn gn vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=11.6 pd=90 ps=90 $ 0.12 v overdrive at 253u

* dn leg
xmd sd gn vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=11.6 pd=90 ps=90 $ copy of xmn, 1:1
xcd nd iu_in sd vssa sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=11.6 pd=90 ps=90 $ copy of xcn

* leg to the pmos reference
xma sa gn vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of xmn to save current
xca gp iu_in sa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quarter of xcn

* pmos reference, self-biased cascode
xrp dp gp vssa sky130_fd_pr__res_high_po_1p41 l=8 $ 5.1k, 0.32 v at 63u, so that xmu keeps its drain headroom under the narrow cascode; at 6.4k the closed-loop operating point failed
xcp dp gp pp vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=2 ad=7.25 as=7.25 pd=54 ps=54 $ cascode, quarter of xcu
xmp pp dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=14.5 pd=108 ps=108 $ lvt so that the nmos leg below keeps its headroom

* up leg
xmu su dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=16 ad=58 as=58 pd=432 ps=432 $ four times xmp, 253u
xcu nu gp su vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=8 ad=29 as=29 pd=216 ps=216 $ narrow, its drain follows icp through the switch and takes charge from each up pulse

* steering switches
xsdo vctrl dn nd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small for low charge injection, 20 mv drop
xsdd vdum dnb nd vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xsdo
xsuo vctrl upb nu vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=7 as=7 pd=52 ps=52 $ 25 mv drop at vdd - 0.45
xsud vdum up nu vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=7 as=7 pd=52 ps=52 $ matched to xsuo

cw_nd nd vssa 5f $ wire estimate
cw_nu nu vssa 5f $ wire estimate
cw_gn gn vssa 5f $ wire estimate
cw_dp dp vssa 5f $ wire estimate
.ends pump
