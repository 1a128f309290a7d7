* Irisum whole modulator converting a DC input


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
vord_src ord_src 0 {order*vddd}
xbord ord_src 0 0 vddd vddd order sky130_fd_sc_hd__buf_2

* Time points forced after each CLK edge
.param tforce0={tstart}
.include $ROOT/benches/force_edges.inc

* Modulator, ORDER from the deck's order parameter
xdut vdda vddd 0 vinp vinn vrefp vrefn vcm clk enable reset order dout ready irisum_mod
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
* trtol stays at 1: with a looser truncation error the comparators' set-reset
* latches glitched and the kit flip-flops of the wake-up logic missed clock
* edges. KLU and device bypass cut the run's time by about 40%, most of it in
* the blocks that sit still between CLK edges. The setting gives the reltol
* 1e-4 deck's count of ones within 1 and READY at edge 8 (doc/failures.md,
* Whole-circuit run with the third-order blocks).
.option method=gear reltol=1e-3 trtol=1 klu bypass=1
