* Lumped lines
* Each line is an inductor with series loss for Q = 15 at 123 GHz, because the kit has no
* inductor or line model. The parameter l is the inductance in henry.
.subckt lline a b l=50p
L1 a mid {l}
R1 mid b {6.2832*123e9*l/15}
.ends lline
