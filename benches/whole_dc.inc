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


* Time points forced around the CLK edges: densely through the wake-up,
* then only ahead of each edge
.param tforce0={tstart}
.include $ROOT/benches/force_edges_run.inc

* Modulator, ORDER from the deck's order parameter. The top's two parts are
* wired as irisum_mod wires them, with the wake-up logic in Icarus.
xwake vddd 0 clk enable reset order bias_en clk_en int_rst ready ord3 dhold
+ clk_d enable_d reset_d order_d bias_en_d clk_en_d int_rst_d ready_d ord3_d dhold_d irisum_wake_cosim
alogic [clk_d enable_d reset_d order_d] [bias_en_d clk_en_d int_rst_d ready_d ord3_d dhold_d] irisum_wake_logic
.model irisum_wake_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake/irisum_wake_cosim.vvp"]
.include $ROOT/benches/wake_cosim.inc
xdut vdda 0 vinp vinn vrefp vrefn vcm clk dout bias_en clk_en int_rst ord3 dhold irisum_analog

* Time step held short through each comparator decision
xforce1 xdut.cmp1 irisum_force_decision
xforce2 xdut.cmp2 irisum_force_decision
.include $ROOT/benches/force_decisions.inc
.include $ROOT/spice/irisum_analog.spice

* Receiver loads, a flip-flop D pin and 20 fF each
xffd dout clk 0 0 vddd vddd qd sky130_fd_sc_hd__dfxtp_1
cdout dout 0 20f
xffr ready clk 0 0 vddd vddd qr sky130_fd_sc_hd__dfxtp_1
cready ready 0 20f

* Constants for the measurement script
vfs fs 0 {vrefp - vrefn}
vdiff_probe vdiff 0 {vdiff}

* Gear, because trapezoidal ringing after a comparator decision flipped the
* latch in simulation. reltol 1e-3, because the bitstream depends only on the
* state settled at the end of each phase, and trtol 3 (xtrtol in the control
* section), KLU and device bypass for CPU time. With the wake-up logic in
* Icarus no kit flip-flop is left in the solver to race. At trtol 7 the
* comparators' small nodes fell below the truncation check: comparator 2 took
* a whole decision on a 72 mV input in one 0.4 ns step and got it wrong, and
* the third-order loop ran into x3's clip. trtol 3 gave the adder's sum
* within 1 mV of trtol 1 over the same decisions on the first 40 cycles at
* tt. Over the first 14 cycles of the order3 deck at ss_cold and +0.7 FS,
* x1, x2 and x3 followed the same deck at reltol 1e-4 and trtol 1 without
* KLU and bypass within 0.25 mV at each cycle's end (doc/failures.md, The
* decision teeth's breakpoints and the first integrator's step). The
* acceptance rule over whole runs is in doc/failures.md, Acceptance rule of
* the whole-circuit setting.
.option method=gear reltol=1e-3 trtol=3 klu bypass=1
