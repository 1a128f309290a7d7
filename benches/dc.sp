Irisum whole modulator, DC input, 256 cycles after READY

.param tclk=1953.125n
.param tstart=2u
.param tstop={tstart + 266*tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}

* Supplies, one rail routed as two pins
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* References and common mode through 100 ohm
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 100
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 100
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100

* Differential DC input from 10 kohm
vinp_src inp_src 0 {vcm + vdiff/2}
rinp inp_src vinp 10k
vinn_src inn_src 0 {vcm - vdiff/2}
rinn inn_src vinn 10k

* Digital inputs through kit buffers from 1 ns edges
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven_src en_src 0 pwl(0 0 {tstart + 50n} 0 {tstart + 51n} {vddd})
xben en_src 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2
vrst_src rst_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
xbrst rst_src 0 0 vddd vddd reset sky130_fd_sc_hd__buf_2

* Modulator
xdut vdda vddd 0 vinp vinn vrefp vrefn vcm clk enable reset dout ready irisum_mod
.include $ROOT/spice/irisum_mod.spice

* Receiver loads, a flip-flop D pin and 20 fF each
xffd dout clk 0 0 vddd vddd qd sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
xffr ready clk 0 0 vddd vddd qr sky130_fd_sc_hd__dfxtp_1
cready ready 0 20f

* Constants for the measurement script
vfs fs 0 {vrefp - vrefn}
vdiff_probe vdiff 0 {vdiff}

* Gear, because trapezoidal ringing after a comparator decision flipped the
* latch in simulation. reltol is loosened to 1e-3 for CPU time, because the
* bitstream depends only on the state settled at the end of each phase, but
* trtol stays at 1: with a looser truncation error the kit flip-flops of the
* wake-up logic missed clock edges.
.option method=gear reltol=1e-3 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(ready) v(vdda) v(vddd) v(fs) v(vdiff) i(vdda) i(vddd) i(vrefp_src) i(vrefn_src)
tran 100n $&tstop

* supply power while converting
let half = 0.5 * v(vdda)[0]
meas tran tready when v(ready)=$&half rise=1
let tend = tready + 256 * tclk
meas tran idda avg i(vdda) from=$&tready to=$&tend
meas tran iddd avg i(vddd) from=$&tready to=$&tend
meas tran irefp avg i(vrefp_src) from=$&tready to=$&tend
meas tran irefn avg i(vrefn_src) from=$&tready to=$&tend
let power_uw = -1e6 * (idda * v(vdda)[0] + iddd * v(vddd)[0])
let idda_ua = -1e6 * idda
let iddd_ua = -1e6 * iddd
let irefp_ua = -1e6 * irefp
let irefn_ua = 1e6 * irefn
let ready_us = tready * 1e6
print power_uw idda_ua iddd_ua irefp_ua irefn_ua ready_us
wrdata dc.txt v(clk) v(dout) v(ready) v(vdda) v(fs) v(vdiff)
.endc
.end
