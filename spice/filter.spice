.subckt filter icp vctrl c1top vssa
* zero at fc/7
xr1 icp c1top vssa sky130_fd_pr__res_high_po_1p41 l=24.85 $ one resistor unit, 6.0k, matched to r_ref of pump_ref
xc1a c1top vssa sky130_fd_pr__cap_mim_m3_1 w=107 l=107 $ c1 185p in eight 23.1p plates, fz = 143k with r1
xc1b c1top vssa sky130_fd_pr__cap_mim_m3_1 w=107 l=107 $ c1 plate
xc1c c1top vssa sky130_fd_pr__cap_mim_m3_1 w=107 l=107 $ c1 plate
xc1d c1top vssa sky130_fd_pr__cap_mim_m3_1 w=107 l=107 $ c1 plate
xc1e c1top vssa sky130_fd_pr__cap_mim_m3_1 w=107 l=107 $ c1 plate
xc1f c1top vssa sky130_fd_pr__cap_mim_m3_1 w=107 l=107 $ c1 plate
xc1g c1top vssa sky130_fd_pr__cap_mim_m3_1 w=107 l=107 $ c1 plate
xc1h c1top vssa sky130_fd_pr__cap_mim_m3_1 w=107 l=107 $ c1 plate

* ripple poles at 6 fc and 12 fc, each from its own rc
* the running tank loads vctrl with 2.1p, so c3 is 0.58 c2 and not the planned 0.2 c2
xc2 icp vssa sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ c2 4.1p, with 0.3p of pump and op-amp drains fp2 = 6 mhz with r1
xr3 icp vctrl vssa sky130_fd_pr__res_high_po_1p41 l=21.4 $ r3 5.2k, fp3 = 12 mhz with c3, its wire and the running tank's 2.1p
xc3 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4p, takes the tank's second harmonic off the varactors' common source

cw_icp icp vssa 20f $ wire estimate, pump to filter
cw_vctrl vctrl vssa 30f $ wire estimate, filter to varactors
.ends filter
