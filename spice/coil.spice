.subckt coil a b ct
* coupled half windings
la a ma 0.5n $ half winding, k = 0.6 gives 1.6 nH in all
lb mb b 0.5n $ half winding
kab la lb 0.6
ra ma ct 1.16 $ series loss for q = 10 at 2.37 ghz with the substrate loss
rb ct mb 1.16 $ series loss

* substrate under each end
coxa a sa 50f $ oxide under the outer turns
rsa sa 0 400 $ substrate loss
coxb b sb 50f $ oxide under the outer turns
rsb sb 0 400 $ substrate loss
.ends coil
