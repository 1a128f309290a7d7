* Irisum wake-up logic on kit cells

.param per = 1953.125n
.param tedge0 = {12 * per}
.param ten_rise = {tedge0 + 20n}
.param ten_fall = {26 * per + 500n}
.param ten_rise2 = {30 * per + 20n}
.param treset = {42 * per + 500n}
.param trelease = {10 * per + per / 4}

* supplies ramp with RESET high, since the block has no power-on reset
vddd vddd 0 pwl(0 0 5u {vddd})
vbuf vbuf 0 pwl(0 0 5u {vddd})
vss vss 0 0

* inputs from 1 ns edges through kit buffers
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n {per / 2 - 1n} {per})
venable enable_src 0 pwl(0 0 {ten_rise} 0 {ten_rise + 1n} {vddd}
+ {ten_fall} {vddd} {ten_fall + 1n} 0 {ten_rise2} 0 {ten_rise2 + 1n} {vddd})
vreset reset_src 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 1n} 0 {treset} 0 {treset + 1n} {vddd})
xbuf_clk clk_src vss vss vbuf vbuf clk sky130_fd_sc_hd__buf_2
xbuf_enable enable_src vss vss vbuf vbuf enable sky130_fd_sc_hd__buf_2
xbuf_reset reset_src vss vss vbuf vbuf reset sky130_fd_sc_hd__buf_2

xdut vddd vss clk enable reset bias_en clk_en int_rst ready irisum_wake

* loads: a flip-flop D pin and 20 fF each
xload_bias clk bias_en vss vss vbuf vbuf q_bias sky130_fd_sc_hd__dfxtp_1
xload_clk_en clk clk_en vss vss vbuf vbuf q_clk_en sky130_fd_sc_hd__dfxtp_1
xload_int_rst clk int_rst vss vss vbuf vbuf q_int_rst sky130_fd_sc_hd__dfxtp_1
xload_ready clk ready vss vss vbuf vbuf q_ready sky130_fd_sc_hd__dfxtp_1
cload_bias bias_en vss 20f
cload_clk_en clk_en vss 20f
cload_int_rst int_rst vss 20f
cload_ready ready vss 20f

.control
set num_threads=1
save v(vddd) v(clk) v(enable) v(reset) v(bias_en) v(clk_en) v(int_rst) v(ready) i(vddd)
tran 0.1n 88u 0 10n

meas tran vsupply find v(vddd) at=18u
let half = vsupply / 2
let per = 1953.125e-9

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
let edge0 = 12 * per
let bias_en_delay_ns = (t_bias - t_enable) * 1e9
let clk_en_delay_ns = (t_clk_en - edge0 - 5 * per) * 1e9
let int_rst_delay_ns = (t_int_rst - edge0 - 7 * per) * 1e9
let ready_delay_ns = (t_ready - edge0 - 8 * per) * 1e9
let ready_us = (t_ready - t_enable) * 1e6
print bias_en_delay_ns clk_en_delay_ns int_rst_delay_ns ready_delay_ns ready_us

* ENABLE falling in RUN
meas tran t_enable_fall when v(enable)=half fall=1
meas tran t_ready_fall when v(ready)=half fall=1
meas tran t_clk_en_fall when v(clk_en)=half fall=1
meas tran t_int_rst_rise when v(int_rst)=half rise=1 td=40u
let ready_fall_ns = (t_ready_fall - t_enable_fall) * 1e9
let clk_en_fall_ns = (t_clk_en_fall - t_enable_fall) * 1e9
let int_rst_rise_ns = (t_int_rst_rise - t_enable_fall) * 1e9
let ready_lead_ns = min(vecmin(clk_en_fall_ns), vecmin(int_rst_rise_ns)) - ready_fall_ns
print ready_fall_ns clk_en_fall_ns int_rst_rise_ns ready_lead_ns

* second wake-up, then RESET in RUN
meas tran t_ready2 when v(ready)=half rise=2
let ready2_delay_ns = (t_ready2 - 30 * per - 8 * per) * 1e9
meas tran t_reset when v(reset)=half rise=1 td=40u
meas tran t_ready_fall2 when v(ready)=half fall=2
meas tran t_clk_en_fall2 when v(clk_en)=half fall=2
meas tran t_int_rst_rise2 when v(int_rst)=half rise=2 td=40u
meas tran t_bias_fall2 when v(bias_en)=half fall=2
let reset_ready_fall_ns = (t_ready_fall2 - t_reset) * 1e9
let reset_clk_en_fall_ns = (t_clk_en_fall2 - t_reset) * 1e9
let reset_int_rst_rise_ns = (t_int_rst_rise2 - t_reset) * 1e9
let reset_bias_fall_ns = (t_bias_fall2 - t_reset) * 1e9
print ready2_delay_ns reset_ready_fall_ns reset_clk_en_fall_ns reset_int_rst_rise_ns reset_bias_fall_ns

* supply current in reset with the clock running, and in RUN
meas tran iddd_reset avg i(vddd) from=10u to=19u
meas tran iddd_run avg i(vddd) from=42.96875u to=50.78125u
let iddd_reset_ua = -iddd_reset * 1e6
let iddd_run_ua = -iddd_run * 1e6
print iddd_reset_ua iddd_run_ua
.endc
.end
