Irisum model parameters: first-integrator gain, charge-transfer error, comparator at zero

* The charge-transfer deck on a shortened wake-up sequence.  Copy a runs the
* clock on, copy h holds the phase 2 of the step for three cycles to give the
* settled value.  A comparator on copy a's second integrator decides once
* while that integrator is still held at VCM, which sets the loop's first
* decision after the release, read in the phase 2 that integrates it.

.param tclk=1953.125n
.param duty=0.55
.param tstart=0.2u
.param trelease={tstart + 3*tclk}
.param thold0={trelease + 0.8*tclk}
.param thold1={trelease + 3.8*tclk}
.param tx0={trelease + 0.5*tclk}
.param txa={trelease + 1.5*tclk}
.param txh={trelease + 4.5*tclk}
.param tzero={trelease + 0.8*tclk}
.param tstop={trelease + 5*tclk}
.csparam tstop={tstop}
.csparam tx0={tx0}
.csparam txa={txa}
.csparam txh={txh}
.csparam tzero={tzero}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* References and common mode through 100 ohm
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 100
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 100
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100

* Input -0.8 FS from 10 kohm
vinp_src inp_src 0 {vcm - 0.4*(vrefp - vrefn)}
rinp inp_src vinp 10k
vinn_src inn_src 0 {vcm + 0.4*(vrefp - vrefn)}
rinn inn_src vinn 10k

* Clocks, the held copy's CLK gated low for three cycles from phase 2 of the step
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {duty*tclk - 1n} {tclk})
bclkh clkh_src 0 v = v(clk_src) * (1 - u(time - {thold0}) + u(time - {thold1}))
xbclka clk_src 0 0 vddd vddd clka sky130_fd_sc_hd__buf_2
xbclkh clkh_src 0 0 vddd vddd clkh sky130_fd_sc_hd__buf_2

* Shortened wake-up: bias 2.1 us ahead of the phases, two cycles held in reset
ven_src en_src 0 pwl(0 0 50n 0 51n {vddd})
xben en_src 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
vclken_src clken_src 0 pwl(0 0 {tstart + tclk + 0.3n} 0 {tstart + tclk + 1.3n} {vddd})
xbclken clken_src 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_2
vrst_src rst_src 0 pwl(0 {vddd} {trelease + 0.3n} {vddd} {trelease + 1.3n} 0)
xbrst rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* D = 1 throughout
vd_src d_src 0 {vddd}
xbd d_src 0 0 vdda vdda d sky130_fd_sc_hd__buf_2
vdb_src db_src 0 0
xbdb db_src 0 0 vdda vdda db sky130_fd_sc_hd__buf_2

* Copy a with the comparator
xbiasa vdda 0 bias_en ib1a ib2a ib3a irisum_bias
xclka vdda 0 clka clk_en p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba cmpa irisum_clkgen
xint1a vdda 0 vinp vinn vrefp vrefn vcm x1pa x1na d db
+ p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba int_rst bias_en ib1a irisum_int1
xint2a vdda 0 x1pa x1na vrefp vrefn vcm x2pa x2na d db 0
+ p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba int_rst bias_en ib2a irisum_int2
xcompa vdda 0 x2pa x2na cmpa qa qba bias_en irisum_comp
cqa qa 0 80f
cqba qba 0 60f

* Copy h
xbiash vdda 0 bias_en ib1h ib2h ib3h irisum_bias
xclkh vdda 0 clkh clk_en p1h p1bh p1eh p1ebh p2h p2bh p2eh p2ebh cmph irisum_clkgen
xint1h vdda 0 vinp vinn vrefp vrefn vcm x1ph x1nh d db
+ p1h p1bh p1eh p1ebh p2h p2bh p2eh p2ebh int_rst bias_en ib1h irisum_int1
xint2h vdda 0 x1ph x1nh vrefp vrefn vcm x2ph x2nh d db 0
+ p1h p1bh p1eh p1ebh p2h p2bh p2eh p2ebh int_rst bias_en ib2h irisum_int2
ccmph cmph 0 20f

* KLU and steps of at most 20 ns. A 5 ns step against the sparse solver at
* 2 ns moved the step error by 1e-10 and the gain by 4e-6, in 1.4 minutes
* instead of 2.4. From 5 to 20 ns the gain moved by 6e-8 and the transfer
* error by 2.2e-7 at most (ff_hot), the decision at zero stayed the same at
* tt, ss_cold and ff_hot, and the time points fell from 6305 to 4136 at tt
* (228 against 184 s of CPU). At 50 ns the decision at zero changed at tt
* and ff_hot, so the ceiling stops at 20 ns (doc/failures.md, Step ceilings
* of the block decks).
.option method=gear klu

.control
set num_threads=1
save v(x1pa) v(x1na) v(x1ph) v(x1nh) v(qa) v(vdda)
tran 20n $&tstop

* x1 in phase 1 before the step, after it, and after the held phase 2
let x1a = v(x1pa) - v(x1na)
let x1h = v(x1ph) - v(x1nh)
meas tran xa0 find x1a at=$&tx0
meas tran xa1 find x1a at=$&txa
meas tran xh0 find x1h at=$&tx0
meas tran xh1 find x1h at=$&txh
let step_v = xh1 - xh0
let gain = step_v / (-0.8 - 1.0)
let transfer_error = 1 - (xa1 - xa0) / step_v

* comparator decision with the second integrator at VCM, as D holds it in
* phase 2: with exactly equal inputs the latch may settle only when P1 falls
meas tran qzero find v(qa) at=$&tzero
let zero_decision = qzero gt v(vdda)[0]/2
print gain transfer_error zero_decision
.endc
.end
