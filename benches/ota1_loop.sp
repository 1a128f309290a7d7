* OTA1 loop gain, first integrator in its integrating phase

* The differential loop is broken at the OTA inputs and the common-mode loop
* between the sense capacitors and the sink gates (xdut.cmfb to xdut.cmfbg).
* Both use Middlebrook double injection: a series voltage run and a shunt
* current run, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
*
* The network's nodes are named as in the extracted core (side P: OUTP, Ci's
* left plate lp, S sp, G gp on INN, Cs's input plate ap).  The command
* `irisum_model.py ota1_loop` writes core_wiring.spice beside this deck from
* the extraction of irisum_int1, less OTA1's own cell, so the deck cannot run
* on its own.
*
* The OTA gain is read at 20 Hz, where the loop is the capacitive network of
* the integrating phase: the 100 Gohm closure resistors set the loop below
* about 1 Hz, and OTA1's dominant pole sits at 0.9 to 1.3 kHz over the corners.

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 100
vrp_src vrp_src 0 {vrefp}
rrp vrp_src vrefp 100
vrn_src vrn_src 0 {vrefn}
rrn vrn_src vrefn 100

* bias block at the corner, IB1 through a probe
xbias vdda 0 en ib1 ib2 ib3 irisum_bias
vib ib1 ib 0

* static controls through kit buffers: EN high, RST low, P2 high, D = 1
ven_src en_src 0 {vddd}
vrst_src rst_src 0 0
vp1_src p1_src 0 0
vp1b_src p1b_src 0 {vddd}
vp2_src p2_src 0 {vddd}
vp2b_src p2b_src 0 0
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbp1 p1_src 0 0 vddd vddd p1 sky130_fd_sc_hd__buf_2
xbp1b p1b_src 0 0 vddd vddd p1b sky130_fd_sc_hd__buf_2
xbp2 p2_src 0 0 vddd vddd p2 sky130_fd_sc_hd__buf_2
xbp2b p2b_src 0 0 vddd vddd p2b sky130_fd_sc_hd__buf_2

xdut vdda 0 inp inn outp outn vcm ib en rst p1 p1b p2 p2b irisum_ota1

* side P in the integrating phase: OUT - Ci - L - switch - S - Ch - G, and
* S - Cs - A - DAC switch - reference select, with the core's gates
xcip lp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xsw_lsp_n lp p2 sp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_lsp_p lp p2b sp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchp gp sp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcsp sp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xsw_dacp_n ap p2 dacp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_dacp_p ap p2b dacp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselp_n vrefp vdda dacp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselp_p vrefp 0 dacp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* side N, feeding INP
xcin ln outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xsw_lsn_n ln p2 sn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_lsn_p ln p2b sn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchn gn sn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcsn sn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xsw_dacn_n an p2 dacn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_dacn_p an p2b dacn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseln_n vrefn vdda dacn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln_p vrefn 0 dacn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring of G and S from the extracted core
.include core_wiring.spice

* next stage: its sampling switch is open in this phase, so only the switch and wire remain
cnextp outp 0 10f
cnextn outn 0 10f

* differential probe at the inputs, network side gn/gp, OTA side inp/inn
vdp inp gn dc 0 ac 0
vdn inn gp dc 0 ac 0 180
idp 0 gn dc 0 ac 0
idn 0 gp dc 0 ac 0 180

* common-mode probe between the sense capacitors and the sink gates
vci xdut.cmfbg xdut.cmfb dc 0 ac 0
ici 0 xdut.cmfb dc 0 ac 0

* DC closure only. G is held by 100 Gohm from the output that it feeds and
* S by 100 Gohm to vcm. The control node is held by 20 Mohm, about the
* refresh capacitors' average conductance at 512 kHz, from a source that sets
* vcm - vbn across the sense capacitors as the refresh does.
rdcp outp gp 100g
rdcn outn gn 100g
rdsp sp vcm 100g
rdsn sn vcm 100g
bref cmref 0 v = v(xdut.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rdcc cmref xdut.cmfb 20meg

.control
set num_threads=1
save i(vdda) i(vib) v(outp) v(outn) v(vcm)

* bias current and idle current from a transient
tran 10n 4u
meas tran ib_avg avg i(vib) from=3u to=4u
meas tran idd_avg avg i(vdda) from=3u to=4u
let ib_ua = ib_avg*1e6
let idd_ua = -idd_avg*1e6
print ib_ua idd_ua
meas tran vocm_p find v(outp) at=4u
meas tran vocm_n find v(outn) at=4u
let ocm_err_mv = 1000*(0.5*(vocm_p + vocm_n) - v(vcm)[length(v(vcm))-1])
print ocm_err_mv

* differential loop, voltage run, with the OTA's own gain across its pins
save v(outp) v(outn) v(gp) v(gn) v(inp) v(inn) i(vdp) i(vdn) v(xdut.cmfb) v(xdut.cmfbg) i(vci)
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
ac dec 20 1m 1g
let tv = -(v(gn) - v(gp))/(v(inp) - v(inn))
let aota = (v(outp) - v(outn))/(v(inp) - v(inn))

* differential loop, current run
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
ac dec 20 1m 1g
let ifwd = i(vdn) - i(vdp)
let ti = (1 - ifwd)/ifwd
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let aota_db = db(ac1.aota)
let dm_ugf = -1
meas ac dm_ugf when tdm_db=0 fall=1
if dm_ugf > 0
  let dm_ugf_mhz = dm_ugf/1e6
  let dm_ph = -1000
  meas ac dm_ph find tdm_ph at=dm_ugf
  if dm_ph > -999
    let dm_pm_deg = 180 + dm_ph
    print dm_pm_deg
  end
  print dm_ugf_mhz
end

* OTA gain and loop gain where the loop is capacitive, and their ratio
let loop_gain_db = -1000
let ota_gain_db = -1000
meas ac loop_gain_db find tdm_db at=20
meas ac ota_gain_db find aota_db at=20
if loop_gain_db > -999
  if ota_gain_db > -999
    let beta = 10^((loop_gain_db - ota_gain_db)/20)
    print loop_gain_db ota_gain_db beta
  end
end

* OTA pole, where its gain is 3 dB below the value at 20 Hz
if ota_gain_db > -999
  let pole_level = ota_gain_db - 3
  let ota_pole_hz = -1
  meas ac ota_pole_hz when aota_db=pole_level fall=1
  if ota_pole_hz > 0
    print ota_pole_hz
  end
end

* common-mode loop, voltage run
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @vci[acmag] = 1
ac dec 20 1m 1g
let tvc = -v(xdut.cmfb)/v(xdut.cmfbg)

* common-mode loop, current run
alter @vci[acmag] = 0
alter @ici[acmag] = 1
ac dec 20 1m 1g
let ifwdc = -i(vci)
let tic = (1 - ifwdc)/ifwdc
let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let cm_ugf = -1
meas ac cm_ugf when tcm_db=0 fall=1
if cm_ugf > 0
  let cm_ugf_mhz = cm_ugf/1e6
  let cm_ph = -1000
  meas ac cm_ph find tcm_ph at=cm_ugf
  if cm_ph > -999
    let cm_pm_deg = 180 + cm_ph
    print cm_pm_deg
  end
  print cm_ugf_mhz
end
.endc

.end
