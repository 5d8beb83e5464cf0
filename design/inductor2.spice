* Drawn wire inductor
* The kit names an inductor2 but gives no model, so each drawn path inside the core is one series
* L and R, set on the instance from the layout's geometry (scripts/core_wires.py).
.subckt inductor2 plus minus l=1p r=1
L1 plus mid {l}
R1 mid minus {r}
.ends inductor2
