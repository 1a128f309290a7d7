* Irisum wake-up logic on kit cells

.param per = 1953.125n
.param tedge0 = {12 * per}
.param ten_rise = {tedge0 + 20n}
.param ten_fall = {26 * per + 500n}
.param ten_rise2 = {30 * per + 20n}
.param treset = {42 * per + 500n}
.param trelease = {10 * per + per / 4}
.param torder_low = {11.5 * per}
.param torder_high = {28.5 * per}
.param torder_change = {31.5 * per}

* supplies ramp with RESET high, since the block has no power-on reset
vddd vddd 0 pwl(0 0 5u {vddd})
vbuf vbuf 0 pwl(0 0 5u {vddd})
vss vss 0 0

* inputs from 1 ns edges through kit buffers
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n {per / 2 - 1n} {per})
venable enable_src 0 pwl(0 0 {ten_rise} 0 {ten_rise + 1n} {vddd}
+ {ten_fall} {vddd} {ten_fall + 1n} 0 {ten_rise2} 0 {ten_rise2 + 1n} {vddd})
vreset reset_src 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 1n} 0 {treset} 0 {treset + 1n} {vddd})

* ORDER high through reset, low for the first wake-up, high for the second,
* then low again after edge 1 of the second, where it must have no effect
vorder order_src 0 pwl(0 {vddd} {torder_low} {vddd} {torder_low + 1n} 0
+ {torder_high} 0 {torder_high + 1n} {vddd} {torder_change} {vddd} {torder_change + 1n} 0)
xbuf_clk clk_src vss vss vbuf vbuf clk sky130_fd_sc_hd__buf_2
xbuf_enable enable_src vss vss vbuf vbuf enable sky130_fd_sc_hd__buf_2
xbuf_reset reset_src vss vss vbuf vbuf reset sky130_fd_sc_hd__buf_2
xbuf_order order_src vss vss vbuf vbuf order sky130_fd_sc_hd__buf_2

* Force time points through the first 6 ns after each rising CLK edge, so no
* solver step spans the flip-flops' transitions and lets one flop's new output
* reach another's D on the same edge
vforce force 0 pwl(0 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 5n 0 6n 0 {per} 0) r=0
rforce force 0 1meg

xdut vddd vss clk enable reset order bias_en clk_en int_rst ready ord3 dhold irisum_wake

* loads: a flip-flop D pin and 20 fF each
xload_bias clk bias_en vss vss vbuf vbuf q_bias sky130_fd_sc_hd__dfxtp_1
xload_clk_en clk clk_en vss vss vbuf vbuf q_clk_en sky130_fd_sc_hd__dfxtp_1
xload_int_rst clk int_rst vss vss vbuf vbuf q_int_rst sky130_fd_sc_hd__dfxtp_1
xload_ready clk ready vss vss vbuf vbuf q_ready sky130_fd_sc_hd__dfxtp_1
xload_ord3 clk ord3 vss vss vbuf vbuf q_ord3 sky130_fd_sc_hd__dfxtp_1
xload_dhold clk dhold vss vss vbuf vbuf q_dhold sky130_fd_sc_hd__dfxtp_1
cload_bias bias_en vss 20f
cload_clk_en clk_en vss 20f
cload_int_rst int_rst vss 20f
cload_ready ready vss 20f
cload_ord3 ord3 vss 20f
cload_dhold dhold vss 20f

.control
set num_threads=1
save v(vddd) v(clk) v(enable) v(reset) v(order) v(bias_en) v(clk_en) v(int_rst) v(ready)
+ v(ord3) v(dhold) i(vddd)
tran 0.1n 88u 0 10n

meas tran vsupply find v(vddd) at=18u
let half = vsupply / 2
let per = 1953.125e-9

* asleep: in reset after the ramp, released with ENABLE low, after ENABLE falls
* in RUN and after RESET in RUN, with ORDER high at 18, 21.9 and 57 us
compose sleep_time values 18u 21.9u 51.5u 53.5u 57u 84u 86u

* Check every output half a period after edges 0 to 10 of the first wake-up
* (ORDER low) and the second (ORDER high), and while asleep (edge -1). Each
* level is preset out of range, so a measure that fails counts as a failure.
let failures = 0
let checked = 0
let check = 0
let total = 22 + length(sleep_time)
while check < total
  if check < 11
    let edge = check
    let third = 0
    let tcheck = (12 + edge + 0.5) * per
  else
    if check < 22
      let edge = check - 11
      let third = 1
      let tcheck = (30 + edge + 0.5) * per
    else
      let edge = -1
      let third = 0
      let tcheck = sleep_time[check - 22]
    end
  end

  * expected levels of bias_en clk_en int_rst ready ord3 dhold in turn
  let which = 0
  foreach node bias_en clk_en int_rst ready ord3 dhold
    let which = which + 1
    let expected = (which eq 1) * (edge ge 0) + (which eq 2) * (edge ge 5)
    let expected = expected + (which eq 3) * (edge lt 7) + (which eq 4) * (edge ge 8)
    let expected = expected + (which eq 5) * (third and (edge ge 3))
    let expected = expected + (which eq 6) * ((third and (edge lt 3)) or ((not third) and (edge lt 8)))
    let level = -10
    meas tran level find v($node) at=$&tcheck
    let wrong = (expected gt 0.5) and (level lt 0.8 * vsupply)
    let wrong = wrong or ((expected lt 0.5) and ((level gt 0.2 * vsupply) or (level lt -0.1)))
    if wrong
      let failures = failures + 1
      let level_mv = level * 1000
      let tcheck_us = tcheck * 1e6
      echo "FAIL: $node at $&level_mv mV, expected $&expected, edge $&edge, ORDER $&third, $&tcheck_us us"
    end
    let checked = checked + 1
  end
  let check = check + 1
end
print checked failures

* outputs after the supply ramp, RESET high
meas tran reset_bias find v(bias_en) at=18u
meas tran reset_clk_en find v(clk_en) at=18u
meas tran reset_int_rst find v(int_rst) at=18u
meas tran reset_ready find v(ready) at=18u
let reset_state_ok = (reset_bias lt half) and (reset_clk_en lt half) and (reset_int_rst gt half) and (reset_ready lt half)
print reset_state_ok

* wake-up edges from ENABLE at the block pin
meas tran t_enable when v(enable)=half rise=1 td=20u
meas tran t_bias when v(bias_en)=half rise=1
meas tran t_clk_en when v(clk_en)=half rise=1
meas tran t_int_rst when v(int_rst)=half fall=1
meas tran t_ready when v(ready)=half rise=1
meas tran t_dhold when v(dhold)=half fall=1
let edge0 = 12 * per
let bias_en_delay_ns = (t_bias - t_enable) * 1e9
let clk_en_delay_ns = (t_clk_en - edge0 - 5 * per) * 1e9
let int_rst_delay_ns = (t_int_rst - edge0 - 7 * per) * 1e9
let ready_delay_ns = (t_ready - edge0 - 8 * per) * 1e9
let dhold_delay_ns = (t_dhold - edge0 - 8 * per) * 1e9
let ready_us = (t_ready - t_enable) * 1e6
print bias_en_delay_ns clk_en_delay_ns int_rst_delay_ns ready_delay_ns dhold_delay_ns ready_us

* ENABLE falling in RUN
meas tran t_enable_fall when v(enable)=half fall=1
meas tran t_ready_fall when v(ready)=half fall=1
meas tran t_clk_en_fall when v(clk_en)=half fall=1
meas tran t_int_rst_rise when v(int_rst)=half rise=1 td=40u
meas tran t_dhold_rise when v(dhold)=half rise=1 td=40u
let ready_fall_ns = (t_ready_fall - t_enable_fall) * 1e9
let clk_en_fall_ns = (t_clk_en_fall - t_enable_fall) * 1e9
let int_rst_rise_ns = (t_int_rst_rise - t_enable_fall) * 1e9
let dhold_rise_ns = (t_dhold_rise - t_enable_fall) * 1e9
let ready_lead_ns = min(vecmin(clk_en_fall_ns), vecmin(int_rst_rise_ns)) - ready_fall_ns
print ready_fall_ns clk_en_fall_ns int_rst_rise_ns dhold_rise_ns ready_lead_ns

* second wake-up with ORDER high: the order is loaded and the hold ends at edge 3
meas tran t_ord3_rise when v(ord3)=half rise=1
meas tran t_dhold_fall2 when v(dhold)=half fall=2
let edge0_second = 30 * per
let ord3_delay_ns = (t_ord3_rise - edge0_second - 3 * per) * 1e9
let dhold2_delay_ns = (t_dhold_fall2 - edge0_second - 3 * per) * 1e9
print ord3_delay_ns dhold2_delay_ns

* then RESET in RUN
meas tran t_ready2 when v(ready)=half rise=2
let ready2_delay_ns = (t_ready2 - 30 * per - 8 * per) * 1e9
meas tran t_reset when v(reset)=half rise=1 td=40u
meas tran t_ready_fall2 when v(ready)=half fall=2
meas tran t_clk_en_fall2 when v(clk_en)=half fall=2
meas tran t_int_rst_rise2 when v(int_rst)=half rise=2 td=40u
meas tran t_bias_fall2 when v(bias_en)=half fall=2
meas tran t_ord3_fall when v(ord3)=half fall=1
let reset_ready_fall_ns = (t_ready_fall2 - t_reset) * 1e9
let reset_clk_en_fall_ns = (t_clk_en_fall2 - t_reset) * 1e9
let reset_int_rst_rise_ns = (t_int_rst_rise2 - t_reset) * 1e9
let reset_bias_fall_ns = (t_bias_fall2 - t_reset) * 1e9
let reset_ord3_fall_ns = (t_ord3_fall - t_reset) * 1e9
print ready2_delay_ns reset_ready_fall_ns reset_clk_en_fall_ns reset_int_rst_rise_ns
+ reset_bias_fall_ns reset_ord3_fall_ns

* supply current in reset with the clock running, and in RUN
meas tran iddd_reset avg i(vddd) from=10u to=19u
meas tran iddd_run avg i(vddd) from=42.96875u to=50.78125u
let iddd_reset_ua = -iddd_reset * 1e6
let iddd_run_ua = -iddd_run * 1e6
print iddd_reset_ua iddd_run_ua
.endc
.end
