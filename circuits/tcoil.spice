* Bridged T-coil

.subckt tcoil a tap b l1=25.5n l2=5n k=0.2125 cb=52.5f

* series loss, Q 8 at 1 GHz
.param loss=7.854e8

* square cap_cmim side for cb, perimeter term included
.param side={(sqrt(2.56e-20 + 6e-3*cb) - 1.6e-10)/3e-3}

* coils
* Dots sit at a and tap, so a positive k is series-aiding (L1 + L2 + 2M from a to b).
L1 a a1 {l1}
R1 a1 tap {loss*l1}
L2 tap b1 {l2}
R2 b1 b {loss*l2}
K12 L1 L2 {k}

* bridging capacitance
XCB a b cap_cmim w={side} l={side}

.ends tcoil
