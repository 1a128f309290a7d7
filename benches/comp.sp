Irisum comparator decisions and resolution time

* supplies, the comparator current through vmeas
va vdda 0 {vdd}
vmeas vdda vdut 0
vd vddd 0 {vddd}

* enable high at 0.5 us, low again at 21 us
ven ena 0 pwl(0 0 0.5u 0 0.501u {vdd} 21u {vdd} 21.001u 0)
xben ena 0 0 vdda vdda en sky130_fd_sc_hd__buf_2

* clock, ten rising edges from 2 us, high for 900 ns of each 1953 ns
vck cka 0 pulse(0 {vdd} 2u 1n 1n 899n 1953n 10)
xbck cka 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2

* half the differential input, changed 1.4 us after each rising edge
* decisions: +1 mV, -1, +1, -1, +1.2 V, -1 mV, -1.2 V, +1 mV, +1, -1
vcm cm 0 {vcm}
vhp sp cm pwl(0 0.5m 3.4u 0.5m 3.401u -0.5m 5.353u -0.5m 5.354u 0.5m 7.306u 0.5m 7.307u -0.5m
+ 9.259u -0.5m 9.260u 0.6 11.212u 0.6 11.213u -0.5m 13.165u -0.5m 13.166u -0.6
+ 15.118u -0.6 15.119u 0.5m 17.071u 0.5m 17.072u 0.5m 19.024u 0.5m 19.025u -0.5m)
vhn cm sn pwl(0 0.5m 3.4u 0.5m 3.401u -0.5m 5.353u -0.5m 5.354u 0.5m 7.306u 0.5m 7.307u -0.5m
+ 9.259u -0.5m 9.260u 0.6 11.212u 0.6 11.213u -0.5m 13.165u -0.5m 13.166u -0.6
+ 15.118u -0.6 15.119u 0.5m 17.071u 0.5m 17.072u 0.5m 19.024u 0.5m 19.025u -0.5m)

* OTA output stand-in
rsp sp inp 4k
rsn sn inn 4k
csp inp 0 50f
csn inn 0 50f

xdut vdut 0 inp inn clk q qb en irisum_comp

* loads: DAC switch gates, and the DOUT flip-flop on Q
cq q 0 60f
cqb qb 0 60f
cdout q 0 20f
xff 0 q 0 0 vddd vddd qff sky130_fd_sc_hd__dfxtp_1

* The 1 mV race is decided within about 100 ps at ff_hot, and a 2 ns maximum step
* got it wrong, so the step is held to 0.1 ns.
.option method=gear
.control
set num_threads=1
save v(clk) v(q) v(qb) i(vmeas) v(vdda) v(inp) v(inn)
tran 0.1n 24u 0 0.1n

let half = v(vdda)[0]/2
compose expect values 1 0 1 0 1 0 0 1 1 0
compose small values 1 1 1 1 0 1 0 1 1 1
let wrong = 0
let failed = 0
let tres = 0
let k = 0
while k < 10
  let te = 2e-6 + k*1.953e-6
  let ts = te + 400e-9
  let tc = -1
  meas tran tc when v(clk)=$&half rise=1 td=$&te
  let qv = -1
  meas tran qv find v(q) at=$&ts
  if qv lt -0.5
    let failed = failed + 1
  end
  let dec = qv gt half
  if dec ne expect[k]
    let wrong = wrong + 1
  end

* check the decision is still held at the end of the clock-low half
  let th = te + 1.9e-6
  let qh = -1
  meas tran qh find v(q) at=$&th
  if (qh gt half) ne dec
    let wrong = wrong + 1
  end
  echo "decision $&k = $&dec"
  if k gt 0
    if expect[k] ne expect[k-1]
      if small[k] eq 1
        let tq = -1
        let tqb = -1
        if tc gt 0
          meas tran tq when v(q)=$&half cross=1 td=$&tc
          meas tran tqb when v(qb)=$&half cross=1 td=$&tc
        end
        if tq lt 0 or tqb lt 0
          let failed = failed + 1
        else
          let tr = max(tq, tqb) - tc
          if tr gt tres
            let tres = tr
          end
        end
      end
    end
  end
  let k = k + 1
end

* active current over eight whole cycles, sleep current after enable falls
meas tran iact avg i(vmeas) from=2u to=17.624u
meas tran isleep avg i(vmeas) from=22u to=24u
meas tran qsleep find v(q) at=23.9u

let resolve_ns = tres*1e9
if failed gt 0
  let resolve_ns = 1000
end
let decisions_wrong = wrong + failed
let iavg_ua = abs(iact)*1e6
let isleep_na = abs(isleep)*1e9
let q_sleep_v = qsleep
print resolve_ns decisions_wrong iavg_ua isleep_na q_sleep_v
.endc
.end
