.subckt pfd ref fb up upb dn dnb vddd vssd

* reference flip-flop
* The output node has no clocked precharge and is lifted only by reset. fdiv is one oscillator period wide, so a precharge on the falling clock dropped DN before the reference arrived and turned a late reference into UP.
* A weak keeper holds the node between edges instead.
* While a flip-flop is set, its own outputs open its arming and pull-down stacks, so reset meets the same load in every cycle. fdiv has often fallen by the time reset comes, and its state used to move the end of DN by up to 13 ps.
xarp1 ar1 rst vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arming stack, minimum size
xarp2 ar2 ref ar1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rearms while the clock is low
xarp3 ar ua ar2 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while up is set, so ar1 and ar2 never share charge with ar during reset
xarn ar rst vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ disarms on reset, twice minimum to keep the reset pulse short at ss
xbrp2 br ar vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the node on reset, so the output is static
xbrn1 br ar br1 vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pull-down, four times minimum for a fast falling edge
xbrn4 br1 ub br2 vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens once up is set, so reset lifts br against the keeper alone
xbrn2 br2 ref vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clocked foot

xkrp br ua vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, loses to the w=4 stack and reset; l=1 halves its load on ua
xkrn br ua vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper

* feedback flip-flop
xafp1 af1 rst vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xafp2 af2 fb af1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xafp3 af da af2 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xafn af rst vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xbfp2 bf af vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xbfn1 bf af bf1 vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xbfn4 bf1 db bf2 vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xbfn2 bf2 fb vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xkfp bf da vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, as above
xkfn bf da vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper

* complementary outputs
* The true output passes three inverters and the complement a transmission gate and two, so that both edges of each pair line up.
* Each output moves slowly on the edge that opens its switch, so the pump's switch to icp closes before its partner to vdum opens and the source's drain never floats.
xuan ua br vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first of three, also drives the nand
xuap ua br vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first of three, also drives the nand
xubn ub ua vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, slow rise of up
xubp ub ua vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast fall of up
xucn up ub vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sized for the 40f gate load of the up switches
xucp up ub vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half the usual pmos, slow rise
xtrn br vddd tr vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on gate, matches the first inverter
xtrp br vssd tr vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on gate
xudn ud tr vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, slow rise of upb
xudp ud tr vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast fall of upb
xuen upb ud vssd vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ narrow, so the up current starts late enough to null the charge at zero phase error
xuep upb ud vddd vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ends the up current early for the same null, and xudn still holds the rise until up has fallen

xdan da bf vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first of three, also drives the nand
xdap da bf vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first of three, also drives the nand
xdbn db da vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise of dn
xdbp db da vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak, slow fall of dn
xdcn dn db vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow fall, but 2 um so that the reset pulse stays under 300 ps at ss
xdcp dn db vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized for the 30f of the dn switch and the feedforward switch
xtfn bf vddd tf vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on gate
xtfp bf vssd tf vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on gate
xddn dd tf vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise of dnb
xddp dd tf vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, slow fall of dnb
xden dnb dd vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, slow fall
xdep dnb dd vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise, drives xsdd alone

* reset
xnap1 rstb ua vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nand on the first output stage, so the buffers stay outside the reset loop; stacked n twice as wide
xnap2 rstb da vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nand
xnan1 rstb ua nand1 vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand
xnan2 nand1 da vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand
xrsn rst rstb vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives both arming stages
xrsp rst rstb vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives both arming stages

cw_ar ar vssd 1f $ wire estimate
cw_af af vssd 1f $ wire estimate
cw_br br vssd 1f $ wire estimate
cw_bf bf vssd 1f $ wire estimate
cw_br1 br1 vssd 1f $ wire estimate
cw_bf1 bf1 vssd 1f $ wire estimate
cw_br2 br2 vssd 1f $ wire estimate
cw_bf2 bf2 vssd 1f $ wire estimate
cw_ua ua vssd 1f $ wire estimate
cw_ub ub vssd 1f $ wire estimate
cw_tr tr vssd 1f $ wire estimate
cw_ud ud vssd 1f $ wire estimate
cw_da da vssd 1f $ wire estimate
cw_db db vssd 1f $ wire estimate
cw_tf tf vssd 1f $ wire estimate
cw_dd dd vssd 1f $ wire estimate
cw_rstb rstb vssd 1f $ wire estimate
cw_rst rst vssd 1f $ wire estimate
.ends pfd
