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

* ripple poles at 6 fc and 12 fc
xc2 icp vssa sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ c2 4.4p, fp2 = 6 mhz with r1
xr3 icp vctrl vssa sky130_fd_pr__res_high_po_1p41 l=63.9 $ r3 15k, fp3 = 12 mhz with c3
xc3 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4p, the varactor load makes up the rest of c3 = 0.9p

cw_icp icp vssa 20f $ wire estimate, pump to filter
cw_vctrl vctrl vssa 30f $ wire estimate, filter to varactors
.ends filter
