Irisum asleep, supply current and parked integrators

.param tclk=1953.125n
.param tstop=40u
.param tavg0=20u
.csparam tstop={tstop}
.csparam tavg0={tavg0}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* References and common mode through 100 ohm
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 100
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 100
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100

* Input at +0.8 FS from 10 kohm, so a parked integrator has something to follow
vinp_src inp_src 0 {vcm + 0.4*(vrefp - vrefn)}
rinp inp_src vinp 10k
vinn_src inn_src 0 {vcm - 0.4*(vrefp - vrefn)}
rinn inn_src vinn 10k

* CLK running, RESET pulsed once, ENABLE low
vclk_src clk_src 0 pulse(0 {vddd} 2u 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven_src en_src 0 0
xben en_src 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2
vrst_src rst_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
xbrst rst_src 0 0 vddd vddd reset sky130_fd_sc_hd__buf_2

xdut vdda vddd 0 vinp vinn vrefp vrefn vcm clk enable reset dout ready irisum_mod
.include $ROOT/spice/irisum_mod.spice
xffd dout clk 0 0 vddd vddd qd sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
xffr ready clk 0 0 vddd vddd qr sky130_fd_sc_hd__dfxtp_1
cready ready 0 20f

* Gear, because trapezoidal ringing after a comparator decision flips the
* latch in simulation. trtol=1, because with a looser truncation error the
* kit flip-flops of the wake-up logic missed clock edges.
.option method=gear reltol=1e-3 trtol=1

.control
set num_threads=1
save i(vdda) i(vddd) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 50n $&tstop

* average over whole clock cycles from tavg0
let tavg1 = tavg0 + 10 * 1953.125e-9
meas tran idda avg i(vdda) from=$&tavg0 to=$&tavg1
meas tran iddd avg i(vddd) from=$&tavg0 to=$&tavg1
let idda_ua = -1e6 * idda
let iddd_na = -1e9 * iddd

* largest distance of an integrator output from VCM
let e1p = abs(v(xdut.x1p) - v(vcm))
let e1n = abs(v(xdut.x1n) - v(vcm))
let e2p = abs(v(xdut.x2p) - v(vcm))
let e2n = abs(v(xdut.x2n) - v(vcm))
meas tran d1p max e1p from=$&tavg0 to=$&tavg1
meas tran d1n max e1n from=$&tavg0 to=$&tavg1
meas tran d2p max e2p from=$&tavg0 to=$&tavg1
meas tran d2n max e2n from=$&tavg0 to=$&tavg1
let distances = vector(4)
let distances[0] = d1p
let distances[1] = d1n
let distances[2] = d2p
let distances[3] = d2n
let park_mv = 1e3 * vecmax(distances)
print idda_ua iddd_na park_mv
.endc
.end
