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
* The up switch runs in triode and its drain nu follows icp by about a third during a pulse, which costs the up slope C(nu) times that rate.
* The dn switches run in triode as well, so that nd follows icp alike and both slopes lose the same. A 4 um switch of standard threshold saturated and pinned nd, and up then lost 0.9 % against dn in the pattern.
xsdo vctrl dn nd vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ lvt and 8 um, 0.1 v drop at 270u
xsdd vdum dnb nd vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ matched to xsdo
xsuo vctrl upb nu vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=28 ps=28 $ 32 mv drop at vdd - 0.45, narrow because its channel charge follows icp and lowers the up slope
xsud vdum up nu vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=28 ps=28 $ matched to xsuo

* dummy branch feedforward
* In a one-sided pulse the idle source keeps its whole current on vdum. A copy switched with the active source supplies it, with half as much again so that vdum ramps with icp, and the op-amp only trims the rest.
* Each copy switches at its source, so its gate has a bias node of its own that takes the kick.
xfeed_up_bias up_gate gn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a sixteenth of xmn, icp/16
xfeed_up_copy_sw up_copy vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ a twentieth of xfeed_up_sw, always on
xfeed_up_copy up_gate up_gate up_copy vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xfeed_up
xfeed_up_cap up_gate vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1p, the source's kick moves the gate by under 30 mv
xfeed_up_sw up_source upb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=20 ps=20 $ on with xsuo, so the copy follows the up current off vdum
xfeed_up vdum up_gate up_source vdda sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 nf=27 ad=7.83 as=7.83 pd=108 ps=108 $ 27 fingers, 1.5 icp while it conducts

xfeed_dn_bias dn_gate dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ a quarter of xmp, icp/16
xfeed_dn_copy_sw dn_copy vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a nineteenth of xfeed_dn_sw, always on
xfeed_dn_copy dn_gate dn_gate dn_copy vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xfeed_dn
xfeed_dn_cap dn_gate vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1p, as xfeed_up_cap
xfeed_dn_sw dn_source dn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=12 ps=12 $ on with xsdo
xfeed_dn vdum dn_gate dn_source vssa sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=7.25 as=7.25 pd=100 ps=100 $ 25 fingers, 1.5 icp while it conducts

cw_nd nd vssa 5f $ wire estimate
cw_nu nu vssa 5f $ wire estimate
cw_gn gn vssa 5f $ wire estimate
cw_dp dp vssa 5f $ wire estimate
cw_vdum vdum vssa 10f $ wire estimate, pump to op-amp
cw_up_source up_source vssa 2f $ wire estimate
cw_dn_source dn_source vssa 2f $ wire estimate
.ends pump
