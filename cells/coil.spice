* Spiral coil model
.subckt coil a b l=300p q=15
* Set the series loss for Q at 28 GHz
L1 a loss {l}
R1 loss b {2*3.14159265*28e9*l/q}
.ends coil
