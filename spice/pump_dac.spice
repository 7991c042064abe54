.subckt pump_dac c0 c1 c2 c3 c4 iu iu_out vdda vssa

* code inverters
xi0p c0b c0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select, minimum logic size
xi0n c0b c0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select
xi1p c1b c1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select
xi1n c1b c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select
xi2p c2b c2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select
xi2n c2b c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select
xi3p c3b c3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select
xi3n c3b c3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select
xi4p c4b c4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static select
xi4n c4b c4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static select

* input diode
xdio iu iu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, lvt leaves headroom for pump_ref

* unit groups
xu16 s16 iu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.6 as=18.6 pd=150 ps=150 $ sixteen units, always on
xu0 s0 iu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit for c0
xu1 s1 iu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ two units for c1
xu2 s2 iu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=38 ps=38 $ four units for c2
xu3 s3 iu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.3 as=9.3 pd=75 ps=75 $ eight units for c3
xu4 s4 iu vdda vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.6 as=18.6 pd=150 ps=150 $ sixteen units for c4

* series switches
* Every group has its own switch scaled with it, so the drop is equal and the always-on group matches the rest.
xs16 iu_out vssa s16 vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 um a unit, under 30 mv drop
xs0 iu_out c0b s0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um a unit
xs1 iu_out c1b s1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um a unit
xs2 iu_out c2b s2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um a unit
xs3 iu_out c3b s3 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 um a unit
xs4 iu_out c4b s4 vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 um a unit

cw_iu iu vssa 5f $ wire estimate, gate line along the array
cw_out iu_out vssa 5f $ wire estimate
.ends pump_dac
