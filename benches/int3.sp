Irisum third integrator, gain and second-order parking

.param tclk=1953.125n
.param tstart=0.2u
.param trelease={tstart + 3*tclk}
.param tx0={trelease + 0.25*tclk}
.param tx1={trelease + 1.25*tclk}
.param tstop={trelease + 1.6*tclk}
.param x2in=0.1
.csparam tstop={tstop}
.csparam tx0={tx0}
.csparam tx1={tx1}
.csparam trelease={trelease}
.csparam tclk={tclk}
.csparam x2in={x2in}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdda_o vdda_o 0 {vdd}

* Common mode through 100 ohm, copy o on its own
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100
rcmo cm_src vcmo 100

* x2 of both signs from 1 kohm, about OTA2's closed-loop output resistance
vxpp xpp_src 0 {vcm + x2in/2}
rxpp xpp_src xpp 1k
vxpn xpn_src 0 {vcm - x2in/2}
rxpn xpn_src xpn 1k
vxnp xnp_src 0 {vcm - x2in/2}
rxnp xnp_src xnp 1k
vxnn xnn_src 0 {vcm + x2in/2}
rxnn xnn_src xnn 1k
vxop xop_src 0 {vcm + x2in/2}
rxop xop_src xop 1k
vxon xon_src 0 {vcm - x2in/2}
rxon xon_src xon 1k

* Clock and the shortened wake-up sequence
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven_src en_src 0 pwl(0 0 50n 0 51n {vddd})
xben en_src 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
vclken_src clken_src 0 pwl(0 0 {tstart + tclk + 0.3n} 0 {tstart + tclk + 1.3n} {vddd})
xbclken clken_src 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_2
vrst_src rst_src 0 pwl(0 {vddd} {trelease + 0.3n} {vddd} {trelease + 1.3n} 0)
xbrst rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* Loop order, high for copies p and n, low for copy o
vord_src ord_src 0 {vddd}
xbord ord_src 0 0 vddd vddd ord3 sky130_fd_sc_hd__buf_2
vordo_src ordo_src 0 0
xbordo ordo_src 0 0 vddd vddd ord3o sky130_fd_sc_hd__buf_2

xclk vdda 0 clk clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb cmp irisum_clkgen
ccmp cmp 0 20f

* Copies p and n take x2 of both signs, so the difference of their steps is
* 2 c2 x2. Copy p has its own bias block.
xbiasp vdda 0 bias_en ib1p ib2p ib3p irisum_bias
xint3p vdda 0 xpp xpn vcm x3pp x3pn ord3
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib3p irisum_int3

* Copy n
xbiasn vdda 0 bias_en ib1n ib2n ib3n irisum_bias
xint3n vdda 0 xnp xnn vcm x3np x3nn ord3
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib3n irisum_int3

* Copy o has ORD3 low, with its supply and bias current measured
xbiaso vdda 0 bias_en ib1o ib2o ib3o irisum_bias
vibo ib3o ib3o_m 0
xint3o vdda_o 0 xop xon vcmo x3op x3on ord3o
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib3o_m irisum_int3

* Loads: the adder's x3 plate and 10 fF of wire on every output
cx3pp x3pp 0 45f
cx3pn x3pn 0 45f
cx3np x3np 0 45f
cx3nn x3nn 0 45f
cx3op x3op 0 45f
cx3on x3on 0 45f

.option method=gear

.control
set num_threads=1
save v(x3pp) v(x3pn) v(x3np) v(x3nn) v(x3op) v(x3on) v(vcmo) i(vdda_o) i(vibo)
+ v(p1) v(p1e) v(p2) v(xint3p.p1g) v(vdda)
tran 2n $&tstop

* x3 in the middle of phase 1, before and after one integration step
let x3p = v(x3pp) - v(x3pn)
let x3n = v(x3np) - v(x3nn)
let xp0 = 0
let xp1 = 0
let xn0 = 0
let xn1 = 0
meas tran xp0 find x3p at=$&tx0
meas tran xp1 find x3p at=$&tx1
meas tran xn0 find x3n at=$&tx0
meas tran xn1 find x3n at=$&tx1
let stepp = xp1 - xp0
let stepn = xn1 - xn0
let gain = (stepp - stepn) / (2 * x2in)

* Copy o over the two cycles after the release: current and output parking
let tavg0 = trelease
let tavg1 = trelease + tclk
let ioff = 1
let iboff = 1
meas tran ioff avg i(vdda_o) from=$&tavg0 to=$&tavg1
meas tran iboff avg i(vibo) from=$&tavg0 to=$&tavg1
let off_ua = 1e6 * (abs(ioff) + abs(iboff))
let dp = abs(v(x3op) - v(vcmo))
let dn = abs(v(x3on) - v(vcmo))
let parkp = 1
let parkn = 1
meas tran parkp max dp from=$&tavg0 to=$&tstop
meas tran parkn max dn from=$&tavg0 to=$&tstop
let park_mv = 1e3 * max(parkp, parkn)

* Gated input phase in the cycle of the step: it falls after P1E and before P2 rises
let half = v(vdda)[0] / 2
let t1e = 1
let t1g = -1
let t2 = -1
meas tran t1e when v(p1e)=$&half fall=1 td=$&tx0
meas tran t1g when v(xint3p.p1g)=$&half fall=1 td=$&tx0
meas tran t2 when v(p2)=$&half rise=1 td=$&tx0
let early_lead_ns = 1e9 * (t1g - t1e)
let gated_gap_ns = 1e9 * (t2 - t1g)

print gain stepp stepn off_ua park_mv early_lead_ns gated_gap_ns
.endc
.end
