* coil: lumped on-chip inductor, Q of 12 at 60 GHz

* The series loss is split into a DC part (a quarter of the 60 GHz loss) and a
* skin-effect branch (r1 parallel l1) with its corner at 20 GHz. At 60 GHz the
* branch adds 0.9 r1 of loss and 0.3 r1 of reactance, so the main inductor is
* shortened by that reactance and the coil reads l exactly at 60 GHz.
.subckt coil a b l=100p
.param w0 = {2*3.14159265*60e9}
.param rloss = {w0*l/12}
.param r0 = {rloss/4}
.param r1 = {(rloss-r0)/0.9}
.param l1 = {r1/(2*3.14159265*20e9)}
.param lmain = {l-0.3*r1/w0}

lmain a n1 {lmain}
rdc n1 n2 {r0}
rskin n2 b {r1}
lskin n2 b {l1}
.ends coil
