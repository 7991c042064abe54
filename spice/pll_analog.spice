.subckt pll_analog ref fdiv p0 p1 p2 p3 b0 b1 b2 b3 c0 c1 c2 c3 c4
+ sel0 sel1 sel2 sel3 sel4 force ladder_en pump_en en outp outn vctrl
+ vdda vssa vddd vssd

* bias and pump current
xbias en nbias pbias vdda vssa bias
xpump_ref pump_en nbias pbias iu vdda vssa pump_ref
xpump_dac c0 c1 c2 c3 c4 iu icp_ref vdda vssa pump_dac

* phase detector, pump and filter
xpfd ref fdiv up upb dn dnb vddd vssd pfd
xpump up upb dn dnb icp_ref icp vdum vdda vssa pump
xopamp icp vdum nbias pbias vdda vssa opamp
xfilter icp vctrl c1top vssa filter
xladder ladder_en sel0 sel1 sel2 sel3 sel4 force vctrl c1top vdda vssa ladder

* oscillator
xvco_core tankp tankn vctrl en nbias pbias vdda vssa vco_core
xvco_bank tankp tankn b0 b1 b2 b3 vdda vssa vco_bank
xcoil tankp tankn ct coil
xcml_buf tankp tankn outp outn nbias vdda vssa cml_buf

* divider
xdiv_buf tankp tankn clk vdda vssa div_buf
xmmd clk p0 p1 p2 p3 fdiv vddd vssd mmd
cw_fdiv fdiv vssd 10f $ wire estimate, divider to phase detector
cw_clk clk vssd 5f $ wire estimate, buffer to first divider cell
.ends pll_analog
