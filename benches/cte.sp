Irisum first integrator, charge-transfer error after the largest step

* Two copies of the first integrator with their clock generator, bias and
* second-integrator load.  Copy a runs the clock on, copy h holds phase 2 for
* about 20 us after the step to give the settled value.  CLK runs at 55% duty,
* so phase 2, which follows CLK low, is the short phase.

.param tclk=1953.125n
.param duty=0.55
.param tstart=2u
.param tedge8={tstart + 8*tclk}
.param thold0={tedge8 + 0.8*tclk}
.param thold1={tedge8 + 10.8*tclk}
.param tx0={tedge8 + 0.5*tclk}
.param txa={tedge8 + 1.5*tclk}
.param txh={tedge8 + 11.5*tclk}
.param tstop={tedge8 + 12*tclk}
.csparam tstop={tstop}
.csparam tx0={tx0}
.csparam txa={txa}
.csparam txh={txh}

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

* Clocks, the held copy's CLK gated low for ten cycles from phase 2 of the step
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {duty*tclk - 1n} {tclk})
bclkh clkh_src 0 v = v(clk_src) * (1 - u(time - {thold0}) + u(time - {thold1}))
xbclka clk_src 0 0 vddd vddd clka sky130_fd_sc_hd__buf_2
xbclkh clkh_src 0 0 vddd vddd clkh sky130_fd_sc_hd__buf_2

* Wake-up sequence as the logic drives it, D = 1 throughout
ven_src en_src 0 pwl(0 0 {tstart + 50n} 0 {tstart + 51n} {vddd})
xben en_src 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
vclken_src clken_src 0 pwl(0 0 {tstart + 5*tclk + 0.3n} 0 {tstart + 5*tclk + 1.3n} {vddd})
xbclken clken_src 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_2
vrst_src rst_src 0 pwl(0 {vddd} {tedge8 + 0.3n} {vddd} {tedge8 + 1.3n} 0)
xbrst rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
vd_src d_src 0 {vddd}
xbd d_src 0 0 vdda vdda d sky130_fd_sc_hd__buf_2
vdb_src db_src 0 0
xbdb db_src 0 0 vdda vdda db sky130_fd_sc_hd__buf_2

* Copy a
xbiasa vdda 0 bias_en ib1a ib2a ib3a irisum_bias
xclka vdda 0 clka clk_en p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba cmpa irisum_clkgen
xint1a vdda 0 vinp vinn vrefp vrefn vcm x1pa x1na d db
+ p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba int_rst bias_en ib1a irisum_int1
xint2a vdda 0 x1pa x1na vrefp vrefn vcm x2pa x2na d db 0
+ p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba int_rst bias_en ib2a irisum_int2
ccmpa cmpa 0 20f

* Copy h
xbiash vdda 0 bias_en ib1h ib2h ib3h irisum_bias
xclkh vdda 0 clkh clk_en p1h p1bh p1eh p1ebh p2h p2bh p2eh p2ebh cmph irisum_clkgen
xint1h vdda 0 vinp vinn vrefp vrefn vcm x1ph x1nh d db
+ p1h p1bh p1eh p1ebh p2h p2bh p2eh p2ebh int_rst bias_en ib1h irisum_int1
xint2h vdda 0 x1ph x1nh vrefp vrefn vcm x2ph x2nh d db 0
+ p1h p1bh p1eh p1ebh p2h p2bh p2eh p2ebh int_rst bias_en ib2h irisum_int2
ccmph cmph 0 20f

* Neighbouring blocks as schematics, for the configuration that lists only the drawn core
.include $ROOT/spice/irisum_bias.spice
.include $ROOT/spice/irisum_clkgen.spice
.include $ROOT/spice/irisum_int2.spice
.include $ROOT/spice/irisum_ota2.spice

* Steps of at most 10 ns. Between the phase edges x1 sits still and the
* truncation check at reltol 1e-4 holds the steps through each edge, so the
* ceiling only added points: at 2 ns the deck took 24,130 to 24,372 time
* points and 500 to 546 s of CPU, at 10 ns 8438 to 8497 and 287 to 299 s,
* and error_pct moved by at most 1e-9 % (tt, ss_cold and ff_hot, extracted
* core; doc/failures.md, Step ceilings of the block decks).

.control
set num_threads=1
save v(x1pa) v(x1na) v(x1ph) v(x1nh)
tran 10n $&tstop

* x1 in phase 1 before the step, after it, and after the held phase 2
let x1a = v(x1pa) - v(x1na)
let x1h = v(x1ph) - v(x1nh)
meas tran xa0 find x1a at=$&tx0
meas tran xa1 find x1a at=$&txa
meas tran xh0 find x1h at=$&tx0
meas tran xh1 find x1h at=$&txh
let step_v = xh1 - xh0
let error_pct = 100 * abs((xa1 - xa0) - step_v) / abs(step_v)
let gain = step_v / (-0.8 - 1.0)
print step_v gain error_pct
.endc
.end
