.subckt vco_bank outp outn b0 b1 b2 b3 vdda vssa
* fixed tank capacitance
xfix outp outn sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ brings band 0 to 2.58 ghz at the top of the control range

* bit 0
xc0p outp s0p sky130_fd_pr__cap_mim_m3_1 w=8.12 l=8.12 $ unit, 26 mhz step with its partner in series
xc0n outn s0n sky130_fd_pr__cap_mim_m3_1 w=8.12 l=8.12 $ unit
xs0 s0p b0 s0n vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ q near 30 with the unit pair
xd0p s0p b0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the plate when on
xd0n s0n b0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the plate when on
xu0p s0p b0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse-biases the switch when off
xu0n s0n b0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse-biases the switch when off
cw_s0p s0p vssa 2f $ wire estimate
cw_s0n s0n vssa 2f $ wire estimate

* bit 1
xc1p outp s1p sky130_fd_pr__cap_mim_m3_1 w=16.24 l=8.12 $ two units
xc1n outn s1n sky130_fd_pr__cap_mim_m3_1 w=16.24 l=8.12 $ two units
xs1 s1p b1 s1n vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ scaled with the capacitor
xd1p s1p b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the plate when on
xd1n s1n b1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the plate when on
xu1p s1p b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse-biases the switch when off
xu1n s1n b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse-biases the switch when off
cw_s1p s1p vssa 2f $ wire estimate
cw_s1n s1n vssa 2f $ wire estimate

* bit 2
xc2p outp s2p sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24 $ four units
xc2n outn s2n sky130_fd_pr__cap_mim_m3_1 w=16.24 l=16.24 $ four units
xs2 s2p b2 s2n vssa sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ scaled with the capacitor
xd2p s2p b2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the plate when on
xd2n s2n b2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the plate when on
xu2p s2p b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse-biases the switch when off
xu2n s2n b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse-biases the switch when off
cw_s2p s2p vssa 3f $ wire estimate
cw_s2n s2n vssa 3f $ wire estimate

* bit 3
xc3p outp s3p sky130_fd_pr__cap_mim_m3_1 w=32.48 l=16.24 $ eight units
xc3n outn s3n sky130_fd_pr__cap_mim_m3_1 w=32.48 l=16.24 $ eight units
xs3 s3p b3 s3n vssa sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ scaled with the capacitor
xd3p s3p b3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the plate when on
xd3n s3n b3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the plate when on
xu3p s3p b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse-biases the switch when off
xu3n s3n b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse-biases the switch when off
cw_s3p s3p vssa 4f $ wire estimate
cw_s3n s3n vssa 4f $ wire estimate
.ends vco_bank
