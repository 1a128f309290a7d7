Irisum third-order adder, weights and settling before comparator 2

.param tclk=1953.125n
.param tstart=0.2u
.param tstop={tstart + 6.8*tclk}
.param uin=0.2
.param x1in=0.1
.param x2in=0.1
.param x3in=0.3
.csparam tstart={tstart}
.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam uin={uin}
.csparam x1in={x1in}
.csparam x2in={x2in}
.csparam x3in={x3in}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Common mode through 100 ohm
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100

* Inputs change in phase 1 and are sampled in the next phase 2: zero, u, x1,
* x2, x3 and -u, read at CLK edges 1 to 6
vup up_src 0 pwl(0 {vcm} {tstart + 1.2*tclk} {vcm} {tstart + 1.2*tclk + 1n} {vcm + uin/2}
+ {tstart + 2.2*tclk} {vcm + uin/2} {tstart + 2.2*tclk + 1n} {vcm}
+ {tstart + 5.2*tclk} {vcm} {tstart + 5.2*tclk + 1n} {vcm - uin/2}
+ {tstart + 6.2*tclk} {vcm - uin/2} {tstart + 6.2*tclk + 1n} {vcm})
vun un_src 0 pwl(0 {vcm} {tstart + 1.2*tclk} {vcm} {tstart + 1.2*tclk + 1n} {vcm - uin/2}
+ {tstart + 2.2*tclk} {vcm - uin/2} {tstart + 2.2*tclk + 1n} {vcm}
+ {tstart + 5.2*tclk} {vcm} {tstart + 5.2*tclk + 1n} {vcm + uin/2}
+ {tstart + 6.2*tclk} {vcm + uin/2} {tstart + 6.2*tclk + 1n} {vcm})

* States x1, x2, x3, each for one cycle
vx1p x1p_src 0 pwl(0 {vcm} {tstart + 2.2*tclk} {vcm} {tstart + 2.2*tclk + 1n} {vcm + x1in/2}
+ {tstart + 3.2*tclk} {vcm + x1in/2} {tstart + 3.2*tclk + 1n} {vcm})
vx1n x1n_src 0 pwl(0 {vcm} {tstart + 2.2*tclk} {vcm} {tstart + 2.2*tclk + 1n} {vcm - x1in/2}
+ {tstart + 3.2*tclk} {vcm - x1in/2} {tstart + 3.2*tclk + 1n} {vcm})
vx2p x2p_src 0 pwl(0 {vcm} {tstart + 3.2*tclk} {vcm} {tstart + 3.2*tclk + 1n} {vcm + x2in/2}
+ {tstart + 4.2*tclk} {vcm + x2in/2} {tstart + 4.2*tclk + 1n} {vcm})
vx2n x2n_src 0 pwl(0 {vcm} {tstart + 3.2*tclk} {vcm} {tstart + 3.2*tclk + 1n} {vcm - x2in/2}
+ {tstart + 4.2*tclk} {vcm - x2in/2} {tstart + 4.2*tclk + 1n} {vcm})
vx3p x3p_src 0 pwl(0 {vcm} {tstart + 4.2*tclk} {vcm} {tstart + 4.2*tclk + 1n} {vcm + x3in/2}
+ {tstart + 5.2*tclk} {vcm + x3in/2} {tstart + 5.2*tclk + 1n} {vcm})
vx3n x3n_src 0 pwl(0 {vcm} {tstart + 4.2*tclk} {vcm} {tstart + 4.2*tclk + 1n} {vcm - x3in/2}
+ {tstart + 5.2*tclk} {vcm - x3in/2} {tstart + 5.2*tclk + 1n} {vcm})

* Source impedances for each copy: 10 kohm for u, about 1 kohm of an OTA output for x
.subckt srcs UPS UNS X1PS X1NS X2PS X2NS X3PS X3NS UP UN X1P X1N X2P X2N X3P X3N
rup UPS UP 10k
run UNS UN 10k
rx1p X1PS X1P 1k
rx1n X1NS X1N 1k
rx2p X2PS X2P 1k
rx2n X2NS X2N 1k
rx3p X3PS X3P 1k
rx3n X3NS X3N 1k
.ends srcs
xsa up_src un_src x1p_src x1n_src x2p_src x2n_src x3p_src x3n_src
+ upa una x1pa x1na x2pa x2na x3pa x3na srcs
xss up_src un_src x1p_src x1n_src x2p_src x2n_src x3p_src x3n_src
+ ups uns x1ps x1ns x2ps x2ns x3ps x3ns srcs
xso up_src un_src x1p_src x1n_src x2p_src x2n_src x3p_src x3n_src
+ upo uno x1po x1no x2po x2no x3po x3no srcs

* Digital inputs through kit buffers from 1 ns edges
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vclken_src clken_src 0 pwl(0 0 {tstart + 0.3n} 0 {tstart + 1.3n} {vddd})
xbclken clken_src 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_2
vhi_src hi_src 0 {vddd}
vlo_src lo_src 0 0
xbord hi_src 0 0 vddd vddd ord3 sky130_fd_sc_hd__buf_2
xbordo lo_src 0 0 vddd vddd ord3o sky130_fd_sc_hd__buf_2
xbhold lo_src 0 0 vddd vddd dhold sky130_fd_sc_hd__buf_2
xbq1 lo_src 0 0 vdda vdda q1 sky130_fd_sc_hd__buf_2
xbq1b hi_src 0 0 vdda vdda q1b sky130_fd_sc_hd__buf_2
xbcks lo_src 0 0 vdda vdda clks sky130_fd_sc_hd__buf_2

xclk vdda 0 clk clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb cmp irisum_clkgen

* Copy a, with the select and comparator 2 as in the top
xsuma vdda 0 upa una x1pa x1na x2pa x2na x3pa x3na vcm ypa yna ord3
+ p1 p1b p2 p2b p2e p2eb irisum_sum
xcompa vdda 0 ypa yna cmp2 q2 q2b ord3 irisum_comp
xdsel vdda 0 cmp ord3 dhold q1 q1b q2 q2b cmp1 cmp2 d db irisum_dsel

* Copy s, the same adder with its comparator's clock held low, so that its
* common nodes keep the settled charge undisturbed by a decision
xsums vdda 0 ups uns x1ps x1ns x2ps x2ns x3ps x3ns vcm yps yns ord3
+ p1 p1b p2 p2b p2e p2eb irisum_sum
xcomps vdda 0 yps yns clks q2s q2bs ord3 irisum_comp

* Copy o, ORD3 low
xsumo vdda 0 upo uno x1po x1no x2po x2no x3po x3no vcm ypo yno ord3o
+ p1 p1b p2 p2b p2e p2eb irisum_sum
xcompo vdda 0 ypo yno clks q2o q2bo ord3o irisum_comp

* Wire loads of the top
cw_ypa ypa 0 5f
cw_yna yna 0 5f
cw_yps yps 0 5f
cw_yns yns 0 5f
cw_ypo ypo 0 5f
cw_yno yno 0 5f
cw_cmp cmp 0 5f
cw_cmp1 cmp1 0 5f
cw_cmp2 cmp2 0 5f
cw_d d 0 15f
cw_db db 0 15f
cw_q2 q2 0 5f
cw_q2b q2b 0 5f

.option method=gear

.control
set num_threads=1
save v(vdda) v(vcm) v(p1) v(p2e) v(xsuma.p2g) v(cmp) v(cmp2) v(d) v(yps) v(yns) v(ypo) v(yno)
+ v(xsumo.xside_p.pu) v(xsumo.xside_p.px1) v(xsumo.xside_p.px2) v(xsumo.xside_p.px3)
+ v(xsumo.xside_n.pu) v(xsumo.xside_n.px1) v(xsumo.xside_n.px2) v(xsumo.xside_n.px3)
tran 1n $&tstop 0 5n

let vfull = v(vdda)[0]
let half = vfull / 2
let ys = v(yps) - v(yns)

* each read at CLK edges 1 to 6: settled difference, its settling time, CMP2
let yset = vector(7)
let tset = vector(7)
let tcmp2 = vector(7)
let tcmp = vector(7)
let dec = vector(7)
let bad = 0
let gated_gap_ns = 1000
let early_lead_ns = 1000
let k = 1
while k le 6
  let te = tstart + k * tclk
  let tb = te - 100e-9
  let tp = -1
  let tc = -1
  let tc2 = -1
  let tg = -1
  let tg2 = -1
  meas tran tp when v(p1)=$&half rise=1 td=$&te
  meas tran tc when v(cmp)=$&half rise=1 td=$&te
  meas tran tc2 when v(cmp2)=$&half rise=1 td=$&te
  meas tran tg when v(p2e)=$&half fall=1 td=$&tb
  meas tran tg2 when v(xsuma.p2g)=$&half fall=1 td=$&tb
  if tp lt 0 or tc lt 0 or tc2 lt 0 or tg lt 0 or tg2 lt 0
    let bad = bad + 1
  else

* the gated sampling phase falls after P2E and before P1 rises
    if 1e9 * (tp - tg2) lt gated_gap_ns
      let gated_gap_ns = 1e9 * (tp - tg2)
    end
    if 1e9 * (tg2 - tg) lt early_lead_ns
      let early_lead_ns = 1e9 * (tg2 - tg)
    end
    let tread = tp + 100e-9
    let yk = 1000
    meas tran yk find ys at=$&tread
    let yset[k] = yk
    let tcmp[k] = tc
    let tcmp2[k] = tc2

* last entry into 1% of the settled value, and the decision in phase 2
    if k ge 2
      let band = abs(ys - yk) - 0.01 * abs(yk)
      let tk = 1
      meas tran tk when band=0 fall=last from=$&tp to=$&tread
      let tset[k] = tk
      let tdec = te + 0.75 * tclk
      let dk = -1
      meas tran dk find v(d) at=$&tdec
      let dec[k] = dk
    end
  end
  let k = k + 1
end

* weights against u's, offset from the zero read
let y0 = yset[1]
let gu = (yset[2] - y0) / uin
let f1 = (yset[3] - y0) / x1in / gu
let f2 = (yset[4] - y0) / x2in / gu
let f3 = (yset[5] - y0) / x3in / gu
let e1 = abs(f1 / 3.20 - 1)
let e2 = abs(f2 / 2.30 - 1)
let e3 = abs(f3 / 0.704 - 1)
let weight_error_pct = 100 * max(max(e1, e2), e3)
let gain_u = gu
let offset_mv = 1000 * y0

* settling margin over the five excited reads, CMP2's delay over all
let settle_margin_ns = 1e9 * (tcmp2[2] - tset[2])
let cmp2_delay_ns = 1e9 * (tcmp2[1] - tcmp[1])
let k = 2
while k le 6
  let m = 1e9 * (tcmp2[k] - tset[k])
  if m lt settle_margin_ns
    let settle_margin_ns = m
  end
  let k = k + 1
end
let k = 1
while k le 6
  let dl = 1e9 * (tcmp2[k] - tcmp[k])
  if dl lt cmp2_delay_ns
    let cmp2_delay_ns = dl
  end
  let k = k + 1
end

* decisions: D = 1 for the four positive reads, 0 for -u
let decisions_wrong = 0
let k = 2
while k le 6
  let expect = k le 5
  if dec[k] lt -0.5
    let decisions_wrong = decisions_wrong + 1
  else
    if (dec[k] gt half) ne expect
      let decisions_wrong = decisions_wrong + 1
    end
  end
  let k = k + 1
end

* copy o: plates and common nodes from VCM after the first cycle
let t1 = tstart + tclk
let off_park_mv = 0
let po = max(abs(v(ypo) - v(vcm)), abs(v(yno) - v(vcm)))
let po = max(po, max(abs(v(xsumo.xside_p.pu) - v(vcm)), abs(v(xsumo.xside_n.pu) - v(vcm))))
let po = max(po, max(abs(v(xsumo.xside_p.px1) - v(vcm)), abs(v(xsumo.xside_n.px1) - v(vcm))))
let po = max(po, max(abs(v(xsumo.xside_p.px2) - v(vcm)), abs(v(xsumo.xside_n.px2) - v(vcm))))
let po = max(po, max(abs(v(xsumo.xside_p.px3) - v(vcm)), abs(v(xsumo.xside_n.px3) - v(vcm))))
let pomax = 1
meas tran pomax max po from=$&t1 to=$&tstop
let off_park_mv = 1000 * pomax

* YP - YN must grow with y, so a negative gain from u is an error of every weight
if gain_u le 0
  echo "YP - YN falls with u, so the adder's sides are swapped"
  let weight_error_pct = 1000
end
if bad gt 0
  echo "a phase-1 edge or the CMP2 rise was not found in $&bad reads"
  let weight_error_pct = 1000
  let settle_margin_ns = -1000
  let cmp2_delay_ns = -1000
  let gated_gap_ns = -1000
  let early_lead_ns = -1000
end
print f1 f2 f3 weight_error_pct gain_u offset_mv
print settle_margin_ns cmp2_delay_ns decisions_wrong off_park_mv gated_gap_ns early_lead_ns
.endc
.end
