* Irisum clock generator, phases at 45% and 55% CLK duty, and asleep

.param per = 1953.125n
.param ten_rise = {2 * per + 0.5n}
.param ten_fall = {9 * per + 0.5n}
.param cphase = 150f
.param ccmp = 20f

vddd vddd 0 {vddd}
vss vss 0 0

* CLK at 45% duty, enabled
vdda45 vdda45 0 {vdd}
vclk45 clk45_src 0 pulse(0 {vddd} {per} 1n 1n {0.45 * per - 1n} {per})
ven45 en45_src 0 pwl(0 0 {ten_rise} 0 {ten_rise + 1n} {vddd} {ten_fall} {vddd} {ten_fall + 1n} 0)
xbuf_clk45 clk45_src vss vss vddd vddd clk45 sky130_fd_sc_hd__buf_2
xbuf_en45 en45_src vss vss vddd vddd en45 sky130_fd_sc_hd__buf_2
x45 vdda45 vss clk45 en45 p1_45 p1b_45 p1e_45 p1eb_45 p2_45 p2b_45 p2e_45 p2eb_45 cmp_45 irisum_clkgen
cp1_45 p1_45 vss {cphase}
cp1b_45 p1b_45 vss {cphase}
cp1e_45 p1e_45 vss {cphase}
cp1eb_45 p1eb_45 vss {cphase}
cp2_45 p2_45 vss {cphase}
cp2b_45 p2b_45 vss {cphase}
cp2e_45 p2e_45 vss {cphase}
cp2eb_45 p2eb_45 vss {cphase}
ccmp_45 cmp_45 vss {ccmp}

* CLK at 55% duty, enabled
vdda55 vdda55 0 {vdd}
vclk55 clk55_src 0 pulse(0 {vddd} {per} 1n 1n {0.55 * per - 1n} {per})
ven55 en55_src 0 pwl(0 0 {ten_rise} 0 {ten_rise + 1n} {vddd} {ten_fall} {vddd} {ten_fall + 1n} 0)
xbuf_clk55 clk55_src vss vss vddd vddd clk55 sky130_fd_sc_hd__buf_2
xbuf_en55 en55_src vss vss vddd vddd en55 sky130_fd_sc_hd__buf_2
x55 vdda55 vss clk55 en55 p1_55 p1b_55 p1e_55 p1eb_55 p2_55 p2b_55 p2e_55 p2eb_55 cmp_55 irisum_clkgen
cp1_55 p1_55 vss {cphase}
cp1b_55 p1b_55 vss {cphase}
cp1e_55 p1e_55 vss {cphase}
cp1eb_55 p1eb_55 vss {cphase}
cp2_55 p2_55 vss {cphase}
cp2b_55 p2b_55 vss {cphase}
cp2e_55 p2e_55 vss {cphase}
cp2eb_55 p2eb_55 vss {cphase}
ccmp_55 cmp_55 vss {ccmp}

* asleep: EN low, CLK running at 50% duty
vdda0 vdda0 0 {vdd}
vclk0 clk0_src 0 pulse(0 {vddd} {per} 1n 1n {0.5 * per - 1n} {per})
ven0 en0_src 0 0
xbuf_clk0 clk0_src vss vss vddd vddd clk0 sky130_fd_sc_hd__buf_2
xbuf_en0 en0_src vss vss vddd vddd en0 sky130_fd_sc_hd__buf_2
x0 vdda0 vss clk0 en0 p1_0 p1b_0 p1e_0 p1eb_0 p2_0 p2b_0 p2e_0 p2eb_0 cmp_0 irisum_clkgen
cp1_0 p1_0 vss {cphase}
cp1b_0 p1b_0 vss {cphase}
cp1e_0 p1e_0 vss {cphase}
cp1eb_0 p1eb_0 vss {cphase}
cp2_0 p2_0 vss {cphase}
cp2b_0 p2b_0 vss {cphase}
cp2e_0 p2e_0 vss {cphase}
cp2eb_0 p2eb_0 vss {cphase}
ccmp_0 cmp_0 vss {ccmp}

.control
set num_threads=1
save v(vdda45) i(vdda45) i(vdda55) i(vdda0)
save v(p1_45) v(p1b_45) v(p1e_45) v(p1eb_45) v(p2_45) v(p2b_45) v(p2e_45) v(p2eb_45) v(cmp_45)
save v(p1_55) v(p1b_55) v(p1e_55) v(p1eb_55) v(p2_55) v(p2b_55) v(p2e_55) v(p2eb_55) v(cmp_55)
save v(p1_0) v(p1e_0) v(p2_0) v(p2e_0) v(cmp_0) v(p1b_0) v(p2b_0)
tran 0.1n 21.484375u 0 5n

let per = 1953.125e-9
meas tran vsupply find v(vdda45) at=1u
let half = vsupply / 2

foreach duty 45 55
  * one steady cycle from CLK edge 5: P1 pulse 3, P2 pulse 4
  meas tran p1_rise when v(p1_$duty)=half rise=3 td=3.90625u
  meas tran p1_fall when v(p1_$duty)=half fall=3 td=3.90625u
  meas tran p1e_fall when v(p1e_$duty)=half fall=3 td=3.90625u
  meas tran p2_rise when v(p2_$duty)=half rise=4 td=3.90625u
  meas tran p2_fall when v(p2_$duty)=half fall=4 td=3.90625u
  meas tran p2e_fall when v(p2e_$duty)=half fall=4 td=3.90625u
  meas tran p1_next when v(p1_$duty)=half rise=4 td=3.90625u
  meas tran p1b_fall when v(p1b_$duty)=half fall=3 td=3.90625u
  meas tran p1b_rise when v(p1b_$duty)=half rise=3 td=3.90625u
  meas tran p2b_fall when v(p2b_$duty)=half fall=4 td=3.90625u
  meas tran p2b_rise when v(p2b_$duty)=half rise=4 td=3.90625u
  meas tran p1e_rise when v(p1e_$duty)=half rise=3 td=3.90625u
  meas tran p1eb_fall when v(p1eb_$duty)=half fall=3 td=3.90625u
  meas tran p1eb_rise when v(p1eb_$duty)=half rise=3 td=3.90625u
  meas tran p2e_rise when v(p2e_$duty)=half rise=4 td=3.90625u
  meas tran p2eb_fall when v(p2eb_$duty)=half fall=4 td=3.90625u
  meas tran p2eb_rise when v(p2eb_$duty)=half rise=4 td=3.90625u
  meas tran cmp_rise when v(cmp_$duty)=half rise=3 td=3.90625u
  meas tran cmp_fall when v(cmp_$duty)=half fall=3 td=3.90625u

  * first phase after enabling and last before disabling
  meas tran p2_first_rise when v(p2_$duty)=half rise=1 td=3.90625u
  meas tran p2_first_fall when v(p2_$duty)=half fall=1 td=3.90625u
  meas tran p1_last_rise when v(p1_$duty)=half rise=6 td=3.90625u
  meas tran p1_last_fall when v(p1_$duty)=half fall=6 td=3.90625u
  meas tran late_max max v(p2_$duty) from=18.75u to=21.484375u

  * EN falls just after CLK edge 9, so the cleared flop holds back that P1
  meas tran cut_max max v(p1_$duty) from=17.58u to=21.484375u

  meas tran idda avg i(vdda$duty) from=7.8125u to=15.625u

  let nonoverlap12_ns_$duty = (p2_rise - p1_fall) * 1e9
  let nonoverlap21_ns_$duty = (p1_next - p2_fall) * 1e9
  let lead1_ns_$duty = (p1_fall - p1e_fall) * 1e9
  let lead2_ns_$duty = (p2_fall - p2e_fall) * 1e9
  let duty1_pct_$duty = (p1_fall - p1_rise) / per * 100
  let duty2_pct_$duty = (p2_fall - p2_rise) / per * 100
  let skews = abs(vector(8))
  let skews[0] = abs(p1b_fall - p1_rise)
  let skews[1] = abs(p1b_rise - p1_fall)
  let skews[2] = abs(p2b_fall - p2_rise)
  let skews[3] = abs(p2b_rise - p2_fall)
  let skews[4] = abs(p1eb_fall - p1e_rise)
  let skews[5] = abs(p1eb_rise - p1e_fall)
  let skews[6] = abs(p2eb_fall - p2e_rise)
  let skews[7] = abs(p2eb_rise - p2e_fall)
  let skew_ns_$duty = vecmax(skews) * 1e9
  let cmp_delay_ns_$duty = (cmp_rise - p1_rise) * 1e9
  let cmp_fall_ns_$duty = (cmp_fall - p1_fall) * 1e9
  let first_p2_ns_$duty = (p2_first_fall - p2_first_rise) * 1e9
  let last_p1_ns_$duty = (p1_last_fall - p1_last_rise) * 1e9
  let p2_steady_ns_$duty = (p2_fall - p2_rise) * 1e9
  let p1_steady_ns_$duty = (p1_fall - p1_rise) * 1e9
  let late_max_mv_$duty = late_max * 1e3
  let cut_p1_mv_$duty = cut_max * 1e3
  let idda_ua_$duty = -idda * 1e6
  print nonoverlap12_ns_$duty nonoverlap21_ns_$duty lead1_ns_$duty lead2_ns_$duty
  print duty1_pct_$duty duty2_pct_$duty skew_ns_$duty cmp_delay_ns_$duty cmp_fall_ns_$duty
  print first_p2_ns_$duty p2_steady_ns_$duty last_p1_ns_$duty p1_steady_ns_$duty late_max_mv_$duty cut_p1_mv_$duty
  print idda_ua_$duty
end

* load share of the current: eight phases and CMP, each charged once a period
let idda_load_ua = (8 * 150e-15 + 20e-15) * vsupply / per * 1e6
print idda_load_ua

* asleep: current and the largest swing on any phase
meas tran idda_sleep avg i(vdda0) from=7.8125u to=15.625u
meas tran sleep_p1 max v(p1_0) from=4u to=21.484375u
meas tran sleep_p2 max v(p2_0) from=4u to=21.484375u
meas tran sleep_p1e max v(p1e_0) from=4u to=21.484375u
meas tran sleep_p2e max v(p2e_0) from=4u to=21.484375u
meas tran sleep_cmp max v(cmp_0) from=4u to=21.484375u
meas tran sleep_p1b min v(p1b_0) from=4u to=21.484375u
meas tran sleep_p2b min v(p2b_0) from=4u to=21.484375u
let idda_sleep_na = -idda_sleep * 1e9
let sleep_high_mv = max(max(max(sleep_p1, sleep_p2), max(sleep_p1e, sleep_p2e)), sleep_cmp) * 1e3
let sleep_complement_low_mv = (vsupply - min(sleep_p1b, sleep_p2b)) * 1e3
print idda_sleep_na sleep_high_mv sleep_complement_low_mv
.endc
.end
