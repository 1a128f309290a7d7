Irisum model parameters: second-integrator input and DAC gains

* Two copies of the second integrator with their clock generator and bias,
* fed x1 = +0.1 V and -0.1 V from a low source impedance as OTA1 drives it,
* with D = 1.  One integration step moves x2 by c2 x1 - b2 in each copy, so
* their difference gives c2 and their sum b2.  The model sets ord3: with
* ord3 = 1 the integrator runs as in the third-order loop, ORD3 high and both
* DAC bits low, so the difference gives c1 and the sum should be nil.

.param tclk=1953.125n
.param tstart=0.2u
.param trelease={tstart + 3*tclk}
.param tx0={trelease + 0.25*tclk}
.param tx1={trelease + 1.25*tclk}
.param tstop={trelease + 1.6*tclk}
.param x1in=0.1
.csparam tstop={tstop}
.csparam tx0={tx0}
.csparam tx1={tx1}
.csparam x1in={x1in}
.csparam fs={vrefp - vrefn}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* References and common mode through 100 ohm
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 100
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 100
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100

* x1 of both signs from 1 kohm, about OTA1's closed-loop output resistance
vxpp xpp_src 0 {vcm + x1in/2}
rxpp xpp_src xpp 1k
vxpn xpn_src 0 {vcm - x1in/2}
rxpn xpn_src xpn 1k
vxnp xnp_src 0 {vcm - x1in/2}
rxnp xnp_src xnp 1k
vxnn xnn_src 0 {vcm + x1in/2}
rxnn xnn_src xnn 1k

* Clock and the shortened wake-up sequence of the offset bench
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven_src en_src 0 pwl(0 0 50n 0 51n {vddd})
xben en_src 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
vclken_src clken_src 0 pwl(0 0 {tstart + tclk + 0.3n} 0 {tstart + tclk + 1.3n} {vddd})
xbclken clken_src 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_2
vrst_src rst_src 0 pwl(0 {vddd} {trelease + 0.3n} {vddd} {trelease + 1.3n} 0)
xbrst rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* D = 1 throughout in the second-order loop, both bits low in the third
vord_src ord_src 0 {ord3*vddd}
xbord ord_src 0 0 vddd vddd ord3 sky130_fd_sc_hd__buf_2
vd_src d_src 0 {(1 - ord3)*vddd}
xbd d_src 0 0 vdda vdda d sky130_fd_sc_hd__buf_2
vdb_src db_src 0 0
xbdb db_src 0 0 vdda vdda db sky130_fd_sc_hd__buf_2

xclk vdda 0 clk clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb cmp irisum_clkgen
ccmp cmp 0 20f

* Copy p, x1 positive, with its own bias block
xbiasp vdda 0 bias_en ib1p ib2p ib3p irisum_bias
xint2p vdda 0 xpp xpn vrefp vrefn vcm x2pp x2pn d db ord3
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib2p irisum_int2
cx2pp x2pp 0 20f
cx2pn x2pn 0 20f

* Copy n, x1 negative
xbiasn vdda 0 bias_en ib1n ib2n ib3n irisum_bias
xint2n vdda 0 xnp xnn vrefp vrefn vcm x2np x2nn d db ord3
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib2n irisum_int2
cx2np x2np 0 20f
cx2nn x2nn 0 20f

.option method=gear

.control
set num_threads=1
save v(x2pp) v(x2pn) v(x2np) v(x2nn)
tran 2n $&tstop

* x2 in the middle of phase 1, before and after one integration step
let x2p = v(x2pp) - v(x2pn)
let x2n = v(x2np) - v(x2nn)
meas tran xp0 find x2p at=$&tx0
meas tran xp1 find x2p at=$&tx1
meas tran xn0 find x2n at=$&tx0
meas tran xn1 find x2n at=$&tx1
let stepp = xp1 - xp0
let stepn = xn1 - xn0
let input_gain = (stepp - stepn) / (2 * x1in)
let dac_gain = -(stepp + stepn) / 2 / fs
print input_gain dac_gain
.endc
.end
