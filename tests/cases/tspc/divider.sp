* stand-in for the cells of the tspc bench, ideal pulse trains with known faults

.param vdd=1.8
.param period=400p
.param swallow=0

* highest input frequency that each modulus follows
.param limit2=5.02e9
.param limit3=3.32e9

* faults, 0 for none
.param armed=1
.param second=1
.param ratio=2
.param drop=0
.param extra=0
.param skip=0

.param rise={period/10}
.param works2={(1/period <= limit2) ? 1 : 0}
.param works3={(1/period <= limit3) ? 1 : 0}
.param works={works2*(1 - swallow) + works3*swallow}
.param amp2={vdd*works2*(1 - swallow*armed)}
.param amp3={vdd*works3*swallow*armed}
.param cycle3={5 + 2*skip}

vdd vdd 0 {vdd}

* first cell: 2 input periods, or 3 and 2 in turn
* The faults drop the edge at 34 periods, add one at 36.5, or swallow in every other armed cycle (3, 2, 2).
vdiv2 out0 n1 pulse(0 {amp2} 0 {rise} {rise} {period - rise} {ratio*period})
vdiv3a n1 n2 pulse(0 {amp3} 0 {rise} {rise} {period - rise} {cycle3*period})
vdiv3b n2 n5 pulse(0 {amp3} {3*period} {rise} {rise} {period - rise} {cycle3*period})
vdiv3c n5 n3 pulse(0 {amp3*skip} {5*period} {rise} {rise} {period - rise} {cycle3*period})
vdrop n3 n4 pulse(0 {-amp2*drop} {34*period} {rise} {rise} {period - rise} 1)
vextra n4 0 pulse(0 {amp3*extra} {36.5*period} {rise} {rise} {period/2 - rise} 1)
rout0 out0 0 1meg

* second cell: 4 or 5 input periods
vsecond out1 0 pulse(0 {vdd*works} 0 {rise} {rise} {2*period} {(4 + swallow*second)*period})
