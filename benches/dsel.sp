Irisum decision select, truth table and comparator clock gating

.param tclk=1953.125n
.param tstart=0.2u
.param tord3={tstart + 9*tclk + 0.5n}
.param tfree={tstart + 5*tclk + 0.5n}
.param tsleep={tstart + 13*tclk + 0.3*tclk}
.param tclkoff={tstart + 15*tclk + 0.3n}
.param tstop={tclkoff + 2.5u}
.param vin=20m
.csparam tstart={tstart}
.csparam tclk={tclk}
.csparam tsleep={tsleep}
.csparam tclkoff={tclkoff}
.csparam tstop={tstop}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdda_sel vdda_sel 0 {vdd}
vcm_src vcm 0 {vcm}

* Digital inputs through kit buffers from 1 ns edges. CMP runs from CLK edge 2,
* DHOLD holds comparator 1 through edge 4, comparator 1 decides at edges 5 to
* 8 and comparator 2 at edges 9 to 13. In the middle of phase 1 after edge 13,
* ORD3, DHOLD and the bias enable fall back to sleep at once, as ENABLE low
* does, and the clocks stop after edge 15.
vclk_src clk_src 0 pulse(0 {vddd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vclken_src clken_src 0 pwl(0 0 {tstart + tclk + 0.3n} 0 {tstart + tclk + 1.3n} {vddd}
+ {tclkoff} {vddd} {tclkoff + 1n} 0)
xbclken clken_src 0 0 vddd vddd clk_en sky130_fd_sc_hd__buf_2
ven_src en_src 0 pwl(0 0 50n 0 51n {vddd} {tsleep} {vddd} {tsleep + 1n} 0)
xben en_src 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
vord_src ord_src 0 pwl(0 0 {tord3} 0 {tord3 + 1n} {vddd} {tsleep} {vddd} {tsleep + 1n} 0)
xbord ord_src 0 0 vddd vddd ord3 sky130_fd_sc_hd__buf_2
vhold_src hold_src 0 pwl(0 {vddd} {tfree} {vddd} {tfree + 1n} 0 {tsleep} 0 {tsleep + 1n} {vddd})
xbhold hold_src 0 0 vddd vddd dhold sky130_fd_sc_hd__buf_2

xclk vdda 0 clk clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb cmp irisum_clkgen
cw_cmp cmp 0 5f

* Comparator inputs changed in phase 2: comparator 1 decides 1 at odd edges,
* comparator 2 at edges 1 and 2 modulo 4. OTA output stand-ins of 4 kohm and 50 fF.
vi1p i1p_src 0 pulse({vcm - vin/2} {vcm + vin/2} {tstart + 0.6*tclk} 1n 1n {tclk - 1n} {2*tclk})
vi1n i1n_src 0 pulse({vcm + vin/2} {vcm - vin/2} {tstart + 0.6*tclk} 1n 1n {tclk - 1n} {2*tclk})
vi2p i2p_src 0 pulse({vcm - vin/2} {vcm + vin/2} {tstart + 0.6*tclk} 1n 1n {2*tclk - 1n} {4*tclk})
vi2n i2n_src 0 pulse({vcm + vin/2} {vcm - vin/2} {tstart + 0.6*tclk} 1n 1n {2*tclk - 1n} {4*tclk})
ri1p i1p_src i1p 4k
ri1n i1n_src i1n 4k
ri2p i2p_src i2p 4k
ri2n i2n_src i2n 4k
ci1p i1p 0 50f
ci1n i1n 0 50f
ci2p i2p 0 50f
ci2n i2n 0 50f

* Comparators as in the top, clocked by the select
xcomp1 vdda 0 i1p i1n cmp1 q1 q1b bias_en irisum_comp
xcomp2 vdda 0 i2p i2n cmp2 q2 q2b ord3 irisum_comp

* Select on its own supply
xdut vdda_sel 0 cmp ord3 dhold q1 q1b q2 q2b cmp1 cmp2 d db irisum_dsel

* Loads: eight DAC select gates of 1/0.15 and 2/0.35 um each way on D and DB,
* the DOUT buffer, and one input of the second integrator's select NOR gates
* on each
.subckt tgload ON ONB VDDA VSS A
xn A ON A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp A ONB A VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tgload
.subckt norload IN VDDA VSS
xn VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp VDDA IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
.ends norload
xld1 d db vdda 0 vcm tgload
xld2 d db vdda 0 vcm tgload
xld3 d db vdda 0 vcm tgload
xld4 d db vdda 0 vcm tgload
xld5 d db vdda 0 vcm tgload
xld6 d db vdda 0 vcm tgload
xld7 d db vdda 0 vcm tgload
xld8 d db vdda 0 vcm tgload
xldb1 db d vdda 0 vcm tgload
xldb2 db d vdda 0 vcm tgload
xldb3 db d vdda 0 vcm tgload
xldb4 db d vdda 0 vcm tgload
xldb5 db d vdda 0 vcm tgload
xldb6 db d vdda 0 vcm tgload
xldb7 db d vdda 0 vcm tgload
xldb8 db d vdda 0 vcm tgload
xldn d vdda 0 norload
xldnb db vdda 0 norload
xdout d 0 0 vdda vdda dout sky130_fd_sc_hd__buf_2
cdout dout 0 20f
xffd dout clk 0 0 vddd vddd qd sky130_fd_sc_hd__dfxtp_1

* Wire loads of the top
cw_d d 0 15f
cw_db db 0 15f
cw_q1 q1 0 5f
cw_q1b q1b 0 5f
cw_q2 q2 0 5f
cw_q2b q2b 0 5f
cw_cmp1 cmp1 0 5f
cw_cmp2 cmp2 0 5f

.option method=gear

.control
set num_threads=1
save v(cmp) v(cmp1) v(cmp2) v(d) v(db) v(q1) v(q2) v(vdda) i(vdda_sel)
tran 1n $&tstop 0 5n

let vfull = v(vdda)[0]
let half = vfull / 2
let lo = 0.1 * vfull
let hi = 0.9 * vfull
let failures = 0
let cmp_missing = 0
let cmp1_hold = 0
let cmp1_ord3 = 0
let cmp1_missing = 0
let cmp2_ord2 = 0
let cmp2_missing = 0
let d_q1_errors = 0
let d_q2_errors = 0
let cmp2_delay_min = 1
let cmp2_delay_max = 0

* every cycle from edge 2 to 14: phase 1 window, D read in phase 2
let k = 2
while k le 14
  let te = tstart + k * tclk
  let tm = te + 0.5 * tclk
  let tr = te + 0.75 * tclk
  let cmpmax = -1
  let c1max = -1
  let c2max = -1
  meas tran cmpmax max v(cmp) from=$&te to=$&tm
  meas tran c1max max v(cmp1) from=$&te to=$&tm
  meas tran c2max max v(cmp2) from=$&te to=$&tm
  if cmpmax lt hi
    let cmp_missing = cmp_missing + 1
  end

* comparator 1 held by DHOLD
  if k le 4
    if c1max gt lo
      let cmp1_hold = cmp1_hold + 1
    end
  end
  if k ge 14
    if c1max gt lo
      let cmp1_hold = cmp1_hold + 1
    end
  end

* second-order loop: comparator 1 decides and drives D
  if k ge 5
    if k le 8
      if c1max lt hi
        let cmp1_missing = cmp1_missing + 1
      end
      let expect = (k % 2) eq 1
      let dv = -1
      let dbv = -1
      meas tran dv find v(d) at=$&tr
      meas tran dbv find v(db) at=$&tr
      if dv lt -0.5 or dbv lt -0.5
        let d_q1_errors = d_q1_errors + 1
      else
        if ((dv gt half) ne expect) or ((dbv gt half) eq expect)
          let d_q1_errors = d_q1_errors + 1
        end
      end
    end
  end
  if k le 8
    if c2max gt lo
      let cmp2_ord2 = cmp2_ord2 + 1
    end
  end

* third-order loop: comparator 2 decides and D follows Q2
  if k ge 9
    if k le 13
      if c1max gt lo
        let cmp1_ord3 = cmp1_ord3 + 1
      end
      if c2max lt hi
        let cmp2_missing = cmp2_missing + 1
      else
        let tc = -1
        let tc2 = -2
        meas tran tc when v(cmp)=$&half rise=1 td=$&te
        meas tran tc2 when v(cmp2)=$&half rise=1 td=$&te
        if tc gt 0 and tc2 gt 0
          let dl = tc2 - tc
          if dl lt cmp2_delay_min
            let cmp2_delay_min = dl
          end
          if dl gt cmp2_delay_max
            let cmp2_delay_max = dl
          end
        else
          let cmp2_missing = cmp2_missing + 1
        end
      end
      if k le 12
        let expect = ((k % 4) eq 1) or ((k % 4) eq 2)
        let dv = -1
        let dbv = -1
        meas tran dv find v(d) at=$&tr
        meas tran dbv find v(db) at=$&tr
        if dv lt -0.5 or dbv lt -0.5
          let d_q2_errors = d_q2_errors + 1
        else
          if ((dv gt half) ne expect) or ((dbv gt half) eq expect)
            let d_q2_errors = d_q2_errors + 1
          end
        end
      end
    end
  end
  if k ge 14
    if c2max gt lo
      let cmp2_ord2 = cmp2_ord2 + 1
    end
  end
  let k = k + 1
end

* how far the sleep entry cut the last CMP2 pulse, printed only: a cut pulse
* is harmless there, because both comparators are then disabled and precharged
let t12 = tstart + 12 * tclk
let t13e = tstart + 13 * tclk
let f12 = -1
let f13 = -1
let c12 = -1
let c13 = -1
meas tran f12 when v(cmp2)=$&half fall=1 td=$&t12
meas tran f13 when v(cmp2)=$&half fall=1 td=$&t13e
meas tran c12 when v(cmp)=$&half fall=1 td=$&t12
meas tran c13 when v(cmp)=$&half fall=1 td=$&t13e
let cmp2_cut_ns = 1e9 * abs((f13 - c13) - (f12 - c12))
if f13 lt 0 or f12 lt 0 or c12 lt 0 or c13 lt 0
  let cmp2_cut_ns = 1000
end

* asleep: outputs low, select current
let ts0 = tclkoff + 1e-6
let dsl = 10
let c1sl = 10
let c2sl = 10
let isl = 1
meas tran dsl max v(d) from=$&ts0 to=$&tstop
meas tran c1sl max v(cmp1) from=$&ts0 to=$&tstop
meas tran c2sl max v(cmp2) from=$&ts0 to=$&tstop
meas tran isl avg i(vdda_sel) from=$&ts0 to=$&tstop
let asleep_high = (dsl gt lo) + (c1sl gt lo) + (c2sl gt lo)
let sleep_na = 1e9 * abs(isl)

let cmp2_delay_ns = 1e9 * cmp2_delay_min
let cmp2_delay_max_ns = 1e9 * cmp2_delay_max
let failures = cmp_missing + cmp1_hold + cmp1_ord3 + cmp1_missing + cmp2_ord2 + cmp2_missing
let failures = failures + d_q1_errors + d_q2_errors + asleep_high
print cmp2_delay_ns cmp2_delay_max_ns cmp2_cut_ns
print cmp_missing cmp1_hold cmp1_ord3 cmp1_missing cmp2_ord2 cmp2_missing
print d_q1_errors d_q2_errors asleep_high sleep_na
print failures
.endc
.end
