* ngspice devices are silent in a transient, so each drain gets a white current whose density
* follows the drain's state: son while it conducts, soff while it is pulled up. the noise deck
* gives both, and the same deck with both at zero is the quiet reference
.param ts=100p
.param son=0
.param soff=0

vsupply vdd 0 {vdd}

* code 16, bypass released
vbyp byp_src 0 {vdd}
rbyp byp_src byp 1k
vtrim_hi t_src 0 {vdd}
rt4 t_src t4 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k

* reference and calibration mean from bench sources with their own output resistance
iib_t 0 ibt 1u
rib_t ibt 0 1g
iin_t 0 int 4u
rin_t int 0 1g

* free-running copy, loaded by the logic's clock pins and route
xt vdd 0 ibt int t0 t1 t2 t3 t4 byp outt cco1
cw_outt outt 0 30f
cw_int int 0 25f

* drain noise
vw1 w1 0 dc 0 trrandom(2 {ts} 0 1 0)
vw2 w2 0 dc 0 trrandom(2 {ts} 0 1 0)
bn1 vdd xt.d1 i = v(w1)*sqrt(({son}*(v(xt.d2) > v(xt.d1)) + {soff}*(v(xt.d1) >= v(xt.d2)))/(2*{ts}))
bn2 vdd xt.d2 i = v(w2)*sqrt(({son}*(v(xt.d1) > v(xt.d2)) + {soff}*(v(xt.d2) >= v(xt.d1)))/(2*{ts}))

* start off balance
.ic v(xt.d1)=1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xt.s1) v(xt.s2) v(xt.d1)
tran 50p 5.5u 0.5u 50p
let ramp = v(xt.s1)-v(xt.s2)
wrdata ramp.txt ramp
wrdata drain.txt v(xt.d1)
.endc
