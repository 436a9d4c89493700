* ringing_probe: two RC high-pass sections at 10 GHz on a sensed node, for the testbenches only

.subckt ringing_probe node out
* The sensing sources keep the probe from loading the node and the sections from loading each other.
bsense sense 0 v=v(node)
c1 sense h1 1p
r1 h1 0 16
bbuf buf 0 v=v(h1)
c2 buf out 1p
r2 out 0 16
.ends ringing_probe
