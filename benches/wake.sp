Irisum wake-up, enable to ready and the order of ready

* Copy a wakes from ENABLE rising just after a CLK edge with the supplies up.
* Copy b ramps both supplies with ENABLE and RESET high, RESET falling after
* the ramp, as the macro requires at power-up.

.param tclk=1953.125n
.param tedge0=4u
.param tramp=10u
.param treset_b=14u
.param tstop=36u
.csparam tstop={tstop}

* Supplies of copy a, and the ramping supplies of copy b
vdda_a vdda_a 0 {vdd}
vddd_a vddd_a 0 {vddd}
vdda_b vdda_b 0 pwl(0 0 {tramp} {vdd})
vddd_b vddd_b 0 pwl(0 0 {tramp} {vddd})

* References and common mode through 100 ohm, shared
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 100
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 100
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100

* Input -0.5 FS from 10 kohm
vinp_src inp_src 0 {vcm - 0.25*(vrefp - vrefn)}
rinp inp_src vinp 10k
vinn_src inn_src 0 {vcm + 0.25*(vrefp - vrefn)}
rinn inn_src vinn 10k

* Copy a: RESET pulse, ENABLE 50 ns after CLK edge 0
vclk_src clk_src 0 pulse(0 {vddd} {tedge0 - 4*tclk} 1n 1n {tclk/2 - 1n} {tclk})
xbclk_a clk_src 0 0 vddd_a vddd_a clk_a sky130_fd_sc_hd__buf_2
ven_a en_a_src 0 pwl(0 0 {tedge0 + 50n} 0 {tedge0 + 51n} {vddd})
xben_a en_a_src 0 0 vddd_a vddd_a enable_a sky130_fd_sc_hd__buf_2
vrst_a rst_a_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
xbrst_a rst_a_src 0 0 vddd_a vddd_a reset_a sky130_fd_sc_hd__buf_2
xa vdda_a vddd_a 0 vinp vinn vrefp vrefn vcm clk_a enable_a reset_a order_a dout_a ready_a irisum_mod
xffd_a dout_a clk_a 0 0 vddd_a vddd_a qd_a sky130_fd_sc_hd__dfxtp_1
cdout_a dout_a 0 20f
xffr_a ready_a clk_a 0 0 vddd_a vddd_a qr_a sky130_fd_sc_hd__dfxtp_1
cready_a ready_a 0 20f

* Copy b: the drivers ramp with the supply, RESET falls after the ramp
xbclk_b clk_src 0 0 vddd_b vddd_b clk_b sky130_fd_sc_hd__buf_2
xben_b vddd_b 0 0 vddd_b vddd_b enable_b sky130_fd_sc_hd__buf_2
vrst_b rst_b_src 0 pwl(0 {vddd} {treset_b} {vddd} {treset_b + 1n} 0)
xbrst_b rst_b_src 0 0 vddd_b vddd_b reset_b sky130_fd_sc_hd__buf_2
xb vdda_b vddd_b 0 vinp vinn vrefp vrefn vcm clk_b enable_b reset_b order_b dout_b ready_b irisum_mod
xffd_b dout_b clk_b 0 0 vddd_b vddd_b qd_b sky130_fd_sc_hd__dfxtp_1
cdout_b dout_b 0 20f
xffr_b ready_b clk_b 0 0 vddd_b vddd_b qr_b sky130_fd_sc_hd__dfxtp_1
cready_b ready_b 0 20f

.include $ROOT/spice/irisum_mod.spice
.include $ROOT/spice/irisum_analog.spice

* ORDER low, the second-order loop, in both copies
vord_src ord_src 0 0
xbord_a ord_src 0 0 vddd_a vddd_a order_a sky130_fd_sc_hd__buf_2
xbord_b ord_src 0 0 vddd_b vddd_b order_b sky130_fd_sc_hd__buf_2

* Time points forced after each CLK edge
.param tforce0={tedge0 - 4*tclk}
.include $ROOT/benches/force_edges.inc

* Gear, because trapezoidal ringing after a comparator decision flips the
* latch in simulation. Tolerances, KLU and device bypass as in the dc deck.
.option method=gear reltol=1e-3 trtol=1 klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda_a) v(vcm) v(clk_a) v(enable_a) v(ready_a) v(xa.int_rst) v(xa.xanalog.xbias.vp) v(xa.xanalog.x1p) v(xa.xanalog.x1n)
save v(vdda_b) v(clk_b) v(reset_b) v(ready_b) v(xb.int_rst) v(xb.xanalog.xbias.vp) v(xb.xanalog.x1p) v(xb.xanalog.x1n)
tran 20n $&tstop
wrdata wake.txt v(vdda_a) v(vcm) v(clk_a) v(enable_a) v(ready_a) v(xa.int_rst) v(xa.xanalog.xbias.vp) v(xa.xanalog.x1p) v(xa.xanalog.x1n) v(vdda_b) v(clk_b) v(reset_b) v(ready_b) v(xb.int_rst) v(xb.xanalog.xbias.vp) v(xb.xanalog.x1p) v(xb.xanalog.x1n)
.endc
.end
