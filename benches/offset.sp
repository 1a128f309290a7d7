Irisum first integrator, input-referred offset from output drift

* Zero input from 10 kohm, DAC bit alternating every cycle, so the DAC charge
* cancels over each pair of cycles.  x1 is read in phase 1 every second cycle
* and its drift per pair is 2 a1 Vos.

.param tclk=1953.125n
.param tstart=0.2u
.param trelease={tstart + 3*tclk}
.param tfirst={trelease + 1.5*tclk}
.param count=4
.param tstop={tfirst + (2*count - 1.5)*tclk}
.csparam tclk={tclk}
.csparam tfirst={tfirst}
.csparam count={count}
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

* Clock and a shortened wake-up sequence
* The bias starts 2.1 us before the phases run, longer than its slowest
* start-up (1.4 us at ss_cold), and the integrators are held for two cycles
* as in SETTLE.
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
ven_src en_src 0 pwl(0 0 50n 0 51n {vddd})
xben en_src 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
vclken_src clken_src 0 pwl(0 0 {tstart + tclk + 0.3n} 0 {tstart + tclk + 1.3n} {vddd})
xbclken clken_src 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_2
vrst_src rst_src 0 pwl(0 {vddd} {trelease + 0.3n} {vddd} {trelease + 1.3n} 0)
xbrst rst_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2

* DAC bit toggling 60 ns after each CLK rise, as the comparator does
vd_src d_src 0 pulse(0 {vdd} {trelease + 60n} 1n 1n {tclk - 1n} {2*tclk})
xbd d_src 0 0 vdda vdda d sky130_fd_sc_hd__buf_2
vdb_src db_src 0 pulse({vdd} 0 {trelease + 60n} 1n 1n {tclk - 1n} {2*tclk})
xbdb db_src 0 0 vdda vdda db sky130_fd_sc_hd__buf_2

* First integrator with its clocks, bias and next stage
xbias vdda 0 bias_en ib1 ib2 ib3 irisum_bias
xclk vdda 0 clk clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb cmp irisum_clkgen
xint1 vdda 0 vinp vinn vrefp vrefn vcm x1p x1n d db
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib1 irisum_int1
xint2 vdda 0 x1p x1n vrefp vrefn vcm x2p x2n d db 0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib2 irisum_int2
ccmp cmp 0 20f

* KLU factors the matrix faster and leaves every tolerance as it was
.option klu

* Steps of at most 10 ns, for the same reason as the cte deck: at 2 ns two
* mismatch samples at tt took 13,591 and 13,605 time points and 112 to 114 s
* of CPU, at 10 ns 5290 and 5322 and 57 to 60 s, and vos_mv moved by 0.3 uV
* in each (extracted core; doc/failures.md, Step ceilings of the block decks).

.control
set num_threads=1
save v(x1p) v(x1n)
tran 10n $&tstop

* x1 in phase 1 of every second cycle
let x1 = v(x1p) - v(x1n)
let samples = vector(count)
let index = 0
while index < count
  let tsample = tfirst + 2 * index * tclk
  meas tran xs find x1 at=$&tsample
  let samples[index] = xs
  unlet xs
  let index = index + 1
end

* least-squares drift per pair of cycles
let pairs = vector(count)
let pair_mean = mean(pairs)
let sample_mean = mean(samples)
let drift = mean((pairs - pair_mean) * (samples - sample_mean)) / mean((pairs - pair_mean) ^ 2)
let drift_uv_per_cycle = 0.5e6 * drift
let vos_mv = 1e3 * drift / (2 * 0.25)
print drift_uv_per_cycle vos_mv
.endc
.end
