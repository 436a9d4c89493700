* inductor: lumped on-chip spiral, Q = 10 at 15 GHz

.subckt inductor a b
.param l=100p
* Ideal L and R are allowed here alone, because the spiral sits outside the drawn core.
lcoil a mid {l}
rloss mid b {2*3.14159265*15e9*l/10}
.ends inductor
