Irisum first integrator alone, common mode at G over 6000 cycles

* Junction leakage at 105 C pulls G's common mode, and Ci's left plate returning
* from S to G every cycle must hold it near VCM. Zero input, DAC bit alternating.

.param tclk=1953.125n
.param tstart=2u
.param tedge8={tstart + 8*tclk}
.param cycles=6000
.param tstop={tedge8 + cycles*tclk}
.csparam tclk={tclk}
.csparam tedge8={tedge8}
.csparam cycles={cycles}
.csparam tstop={tstop}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* References and common mode through 100 ohm
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 100
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 100
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100

* Zero input from 10 kohm
vin_src in_src 0 {vcm}
rinp in_src vinp 10k
rinn in_src vinn 10k

* Clock and wake-up sequence as the logic drives them
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven_src en_src 0 pwl(0 0 {tstart + 50n} 0 {tstart + 51n} {vddd})
xben en_src 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
vclken_src clken_src 0 pwl(0 0 {tstart + 5*tclk + 0.3n} 0 {tstart + 5*tclk + 1.3n} {vddd})
xbclken clken_src 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_2
vrst_src rst_src 0 pwl(0 {vddd} {tedge8 + 0.3n} {vddd} {tedge8 + 1.3n} 0)
xbrst rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* DAC bit toggling 60 ns after each CLK rise, as the comparator does
vd_src d_src 0 pulse(0 {vdd} {tedge8 + 60n} 1n 1n {tclk - 1n} {2*tclk})
xbd d_src 0 0 vdda vdda d sky130_fd_sc_hd__buf_2
vdb_src db_src 0 pulse({vdd} 0 {tedge8 + 60n} 1n 1n {tclk - 1n} {2*tclk})
xbdb db_src 0 0 vdda vdda db sky130_fd_sc_hd__buf_2

* First integrator alone, its next stage as its sampling capacitance
xbias vdda 0 bias_en ib1 ib2 ib3 irisum_bias
xclk vdda 0 clk clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb cmp irisum_clkgen
xint1 vdda 0 vinp vinn vrefp vrefn vcm x1p x1n d db
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib1 irisum_int1
cx1p x1p 0 250f
cx1n x1n 0 250f
ccmp cmp 0 20f

.option method=gear reltol=1e-3 trtol=1

.control
set num_threads=1
save v(xint1.gp) v(xint1.gn) v(vcm)
tran 100n $&tstop

* G common mode in phase 1, every 500 cycles
let gcm = 0.5 * (v(xint1.gp) + v(xint1.gn)) - v(vcm)
let count = floor(cycles / 500)
let index = 1
let worst = 0
while index <= count
  let tsample = tedge8 + (500 * index - 0.5) * tclk
  meas tran gs find gcm at=$&tsample
  let gs_mv = 1e3 * gs
  echo "g_cm_mv_$&index = $&gs_mv"
  if abs(gs) gt worst
    let worst = abs(gs)
  end
  unlet gs
  let index = index + 1
end
let g_cm_worst_mv = 1e3 * worst
print g_cm_worst_mv
.endc
.end
