Irisum asleep, supply current and parked integrators

* Three copies, each on its own supplies, and the worst of them is printed.
* Copy a has ENABLE low from reset with CLK running. Copies b and c convert,
* ENABLE falls in RUN, and CLK then stops high (b) or low (c), as a power
* controller does between readings. Copy b converts with ORDER high, the
* third-order loop, and keeps ORDER high asleep.

.param tclk=1953.125n
.param tstart=2u
.param tfall={tstart + 10*tclk + 0.3*tclk}
.param tstop_high={tstart + 11*tclk + 0.25*tclk}
.param tstop_low={tstart + 11*tclk + 0.75*tclk}
.param tavg0=32u
.param tstop=52u
.csparam tstop={tstop}
.csparam tavg0={tavg0}
.csparam tclk={tclk}

* Supplies, one pair for each copy
vdda_a vdda_a 0 {vdd}
vddd_a vddd_a 0 {vddd}
vdda_b vdda_b 0 {vdd}
vddd_b vddd_b 0 {vddd}
vdda_c vdda_c 0 {vdd}
vddd_c vddd_c 0 {vddd}

* References and common mode through 100 ohm, shared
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

* CLK, and its copies stopped high and low after ENABLE falls
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
bclk_high clk_high_src 0 v = max(v(clk_src), {vddd} * u(time - {tstop_high}))
bclk_low clk_low_src 0 v = v(clk_src) * (1 - u(time - {tstop_low}))
vrst_src rst_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
ven_off en_off_src 0 0
vord_high ord_high_src 0 {vddd}

* Time points forced after each CLK edge
.param tforce0={tstart}
.include $ROOT/benches/force_edges.inc
ven_run en_run_src 0 pwl(0 0 {tstart + 50n} 0 {tstart + 51n} {vddd} {tfall} {vddd} {tfall + 1n} 0)

* Copy a: ENABLE low, CLK running
xbclk_a clk_src 0 0 vddd_a vddd_a clk_a sky130_fd_sc_hd__buf_2
xben_a en_off_src 0 0 vddd_a vddd_a enable_a sky130_fd_sc_hd__buf_2
xbrst_a rst_src 0 0 vddd_a vddd_a reset_a sky130_fd_sc_hd__buf_2
xbord_a en_off_src 0 0 vddd_a vddd_a order_a sky130_fd_sc_hd__buf_2
xwake_a vddd_a 0 clk_a enable_a reset_a order_a bias_en_a clk_en_a int_rst_a ready_a ord3_a dhold_a
+ clk_d_a enable_d_a reset_d_a order_d_a bias_en_d_a clk_en_d_a int_rst_d_a ready_d_a ord3_d_a dhold_d_a irisum_wake_cosim
xa vdda_a 0 vinp vinn vrefp vrefn vcm clk_a dout_a bias_en_a clk_en_a int_rst_a ord3_a dhold_a irisum_analog
xffd_a dout_a clk_a 0 0 vddd_a vddd_a qd_a sky130_fd_sc_hd__dfxtp_1
cdout_a dout_a 0 20f
xffr_a ready_a clk_a 0 0 vddd_a vddd_a qr_a sky130_fd_sc_hd__dfxtp_1
cready_a ready_a 0 20f

* Copy b: ENABLE falls in RUN, CLK stops high
xbclk_b clk_high_src 0 0 vddd_b vddd_b clk_b sky130_fd_sc_hd__buf_2
xben_b en_run_src 0 0 vddd_b vddd_b enable_b sky130_fd_sc_hd__buf_2
xbrst_b rst_src 0 0 vddd_b vddd_b reset_b sky130_fd_sc_hd__buf_2
xbord_b ord_high_src 0 0 vddd_b vddd_b order_b sky130_fd_sc_hd__buf_2
xwake_b vddd_b 0 clk_b enable_b reset_b order_b bias_en_b clk_en_b int_rst_b ready_b ord3_b dhold_b
+ clk_d_b enable_d_b reset_d_b order_d_b bias_en_d_b clk_en_d_b int_rst_d_b ready_d_b ord3_d_b dhold_d_b irisum_wake_cosim
xb vdda_b 0 vinp vinn vrefp vrefn vcm clk_b dout_b bias_en_b clk_en_b int_rst_b ord3_b dhold_b irisum_analog
xffd_b dout_b clk_b 0 0 vddd_b vddd_b qd_b sky130_fd_sc_hd__dfxtp_1
cdout_b dout_b 0 20f
xffr_b ready_b clk_b 0 0 vddd_b vddd_b qr_b sky130_fd_sc_hd__dfxtp_1
cready_b ready_b 0 20f

* Copy c: ENABLE falls in RUN, CLK stops low
xbclk_c clk_low_src 0 0 vddd_c vddd_c clk_c sky130_fd_sc_hd__buf_2
xben_c en_run_src 0 0 vddd_c vddd_c enable_c sky130_fd_sc_hd__buf_2
xbrst_c rst_src 0 0 vddd_c vddd_c reset_c sky130_fd_sc_hd__buf_2
xbord_c en_off_src 0 0 vddd_c vddd_c order_c sky130_fd_sc_hd__buf_2
xwake_c vddd_c 0 clk_c enable_c reset_c order_c bias_en_c clk_en_c int_rst_c ready_c ord3_c dhold_c
+ clk_d_c enable_d_c reset_d_c order_d_c bias_en_d_c clk_en_d_c int_rst_d_c ready_d_c ord3_d_c dhold_d_c irisum_wake_cosim
xc vdda_c 0 vinp vinn vrefp vrefn vcm clk_c dout_c bias_en_c clk_en_c int_rst_c ord3_c dhold_c irisum_analog
xffd_c dout_c clk_c 0 0 vddd_c vddd_c qd_c sky130_fd_sc_hd__dfxtp_1
cdout_c dout_c 0 20f
xffr_c ready_c clk_c 0 0 vddd_c vddd_c qr_c sky130_fd_sc_hd__dfxtp_1
cready_c ready_c 0 20f

* The top's two parts are wired in each copy as irisum_mod wires them, with
* the wake-up logic of the three copies in one Icarus instance
alogic [clk_d_a enable_d_a reset_d_a order_d_a clk_d_b enable_d_b reset_d_b order_d_b clk_d_c enable_d_c reset_d_c order_d_c]
+ [bias_en_d_a clk_en_d_a int_rst_d_a ready_d_a ord3_d_a dhold_d_a bias_en_d_b clk_en_d_b int_rst_d_b ready_d_b ord3_d_b dhold_d_b bias_en_d_c clk_en_d_c int_rst_d_c ready_d_c ord3_d_c dhold_d_c]
+ irisum_wake_logic
.model irisum_wake_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake/irisum_wake_cosim3.vvp"]
.include $ROOT/benches/wake_cosim.inc
.include $ROOT/spice/irisum_analog.spice

* Gear, because trapezoidal ringing after a comparator decision flips the
* latch in simulation. Tolerances, KLU and device bypass as in the dc deck.
.option method=gear reltol=1e-3 trtol=3 klu bypass=1

.control
set num_threads=1
set xtrtol=3
save v(vdda_a) i(vdda_a) i(vdda_b) i(vdda_c) i(vddd_a) i(vddd_b) i(vddd_c) v(vcm) v(ready_b) v(ready_c)
save v(xa.x1p) v(xa.x1n) v(xa.x2p) v(xa.x2n) v(xb.x1p) v(xb.x1n) v(xb.x2p) v(xb.x2n)
save v(xc.x1p) v(xc.x1n) v(xc.x2p) v(xc.x2n)
save v(xa.x3p) v(xa.x3n) v(xb.x3p) v(xb.x3n) v(xc.x3p) v(xc.x3n)
save v(xb.p1) v(xb.p2) v(xc.p1) v(xc.p2)
tran 50n $&tstop

* copies b and c must have converted before ENABLE fell
meas tran ready_b_max max v(ready_b) from=0 to=$&tavg0
meas tran ready_c_max max v(ready_c) from=0 to=$&tavg0
let half = 0.5 * v(vdda_a)[0]
let converted = (ready_b_max gt half) and (ready_c_max gt half)

* average over whole clock cycles from tavg0
let tavg1 = tavg0 + 10 * tclk
meas tran idda_a avg i(vdda_a) from=$&tavg0 to=$&tavg1
meas tran idda_b avg i(vdda_b) from=$&tavg0 to=$&tavg1
meas tran idda_c avg i(vdda_c) from=$&tavg0 to=$&tavg1
meas tran iddd_a avg i(vddd_a) from=$&tavg0 to=$&tavg1
meas tran iddd_b avg i(vddd_b) from=$&tavg0 to=$&tavg1
meas tran iddd_c avg i(vddd_c) from=$&tavg0 to=$&tavg1
let idda_a_ua = -1e6 * idda_a
let idda_b_ua = -1e6 * idda_b
let idda_c_ua = -1e6 * idda_c
let iddd_a_na = -1e9 * iddd_a
let iddd_b_na = -1e9 * iddd_b
let iddd_c_na = -1e9 * iddd_c

* phases left high in sleep
meas tran p1_b max v(xb.p1) from=$&tavg0 to=$&tavg1
meas tran p2_b max v(xb.p2) from=$&tavg0 to=$&tavg1
meas tran p1_c max v(xc.p1) from=$&tavg0 to=$&tavg1
meas tran p2_c max v(xc.p2) from=$&tavg0 to=$&tavg1
let phase_high_v = max(max(p1_b, p2_b), max(p1_c, p2_c))

* largest distance of an integrator output from VCM, each copy
let ea = max(max(abs(v(xa.x1p) - v(vcm)), abs(v(xa.x1n) - v(vcm))), max(abs(v(xa.x2p) - v(vcm)), abs(v(xa.x2n) - v(vcm))))
let ea = max(ea, max(abs(v(xa.x3p) - v(vcm)), abs(v(xa.x3n) - v(vcm))))
let eb = max(max(abs(v(xb.x1p) - v(vcm)), abs(v(xb.x1n) - v(vcm))), max(abs(v(xb.x2p) - v(vcm)), abs(v(xb.x2n) - v(vcm))))
let eb = max(eb, max(abs(v(xb.x3p) - v(vcm)), abs(v(xb.x3n) - v(vcm))))
let ec = max(max(abs(v(xc.x1p) - v(vcm)), abs(v(xc.x1n) - v(vcm))), max(abs(v(xc.x2p) - v(vcm)), abs(v(xc.x2n) - v(vcm))))
let ec = max(ec, max(abs(v(xc.x3p) - v(vcm)), abs(v(xc.x3n) - v(vcm))))
meas tran da max ea from=$&tavg0 to=$&tavg1
meas tran db max eb from=$&tavg0 to=$&tavg1
meas tran dc max ec from=$&tavg0 to=$&tavg1
let park_a_mv = 1e3 * da
let park_b_mv = 1e3 * db
let park_c_mv = 1e3 * dc

* worst of the three cases
let idda_ua = max(max(idda_a_ua, idda_b_ua), idda_c_ua)
let park_mv = max(max(park_a_mv, park_b_mv), park_c_mv)
print converted phase_high_v
print idda_a_ua idda_b_ua idda_c_ua iddd_a_na iddd_b_na iddd_c_na
print park_a_mv park_b_mv park_c_mv
if converted
  print idda_ua park_mv
else
  echo "copies b and c never reached READY, so the sleep figures are not printed"
end
.endc
.end
