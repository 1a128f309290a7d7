* OTA1 loop gain, first integrator in its integrating phase

* The differential loop is broken at the OTA inputs and the common-mode loop
* between the sense capacitors and the sink gates (xdut.cmfb to xdut.cmfbg).
* Both use Middlebrook double injection: a series voltage run and a shunt
* current run, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).

.param iref = 0.5u

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm_src vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vrp_src vrp_src 0 {vrefp}
Rrp vrp_src vrefp 100
Vrn_src vrn_src 0 {vrefn}
Rrn vrn_src vrefn 100

* bias block stand-in
Iib 0 ib {iref}

* static controls through kit buffers: EN high, RST low, P2 high
Ven_src en_src 0 {vddd}
Vrst_src rst_src 0 0
Vp1_src p1_src 0 0
Vp1b_src p1b_src 0 {vddd}
Vp2_src p2_src 0 {vddd}
Vp2b_src p2b_src 0 0
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbp1 p1_src 0 0 vddd vddd p1 sky130_fd_sc_hd__buf_2
xbp1b p1b_src 0 0 vddd vddd p1b sky130_fd_sc_hd__buf_2
xbp2 p2_src 0 0 vddd vddd p2 sky130_fd_sc_hd__buf_2
xbp2b p2b_src 0 0 vddd vddd p2b sky130_fd_sc_hd__buf_2

xdut vdda 0 inp inn outp outn vcm ib en rst p1 p1b p2 p2b irisum_ota1

* integrating phase, OUTP side feeding INN: OUT - Ci - switch - S - Ch - G, S - Cs - switch - DAC
* The switch at S is a low-threshold gate, because a standard one near 0.9 V is
* about 400 kohm at ss_cold and would set the loop's second pole.
xcip outp cip sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xsw1n cip vdda sp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1p cip 0 sp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchp sp gn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcsp sp dacp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xsw2n dacp vdda vrefp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2p dacp 0 vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpsp sp 0 0.2p
Cpgn gn 0 0.3p

* OUTN side feeding INP
xcin outn cin sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xsw3n cin vdda sn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3p cin 0 sn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchn sn gp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcsn sn dacn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xsw4n dacn vdda vrefn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4p dacn 0 vrefn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpsn sn 0 0.2p
Cpgp gp 0 0.3p

* next stage: its sampling switch is open in this phase, so only the switch and wire remain
Cnextp outp 0 10f
Cnextn outn 0 10f

* differential probe at the inputs, network side gp/gn, OTA side inp/inn
Vdp inp gp dc 0 ac 0
Vdn inn gn dc 0 ac 0 180
Idp 0 gp dc 0 ac 0
Idn 0 gn dc 0 ac 0 180

* common-mode probe between the sense capacitors and the sink gates
Vci xdut.cmfbg xdut.cmfb dc 0 ac 0
Ici 0 xdut.cmfb dc 0 ac 0

* DC closure only. The inputs are held by 100 Gohm from the outputs and S by
* 100 Gohm to vcm. The control node is held by 20 Mohm, about the refresh
* capacitors' average conductance at 512 kHz, from a source that sets
* vcm - vbn across the sense capacitors as the refresh does.
Rdcp outp gn 100g
Rdcn outn gp 100g
Rdsp sp vcm 100g
Rdsn sn vcm 100g
Bref cmref 0 v = v(xdut.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
Rdcc cmref xdut.cmfb 20meg

.control
set num_threads=1
save i(vdda) v(outp) v(outn) v(vcm)

* idle current from a transient
tran 10n 4u
meas tran idd_avg avg i(vdda) from=3u to=4u
let idd_ua = -idd_avg*1e6
print idd_ua
meas tran vocm_p find v(outp) at=4u
meas tran vocm_n find v(outn) at=4u
let ocm_err_mv = 1000*(0.5*(vocm_p + vocm_n) - v(vcm)[length(v(vcm))-1])
print ocm_err_mv

* differential loop, voltage run
save v(gp) v(gn) v(inp) v(inn) i(vdp) i(vdn) v(xdut.cmfb) v(xdut.cmfbg) i(vci)
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
ac dec 20 1m 1g
let tv = -(v(gp) - v(gn))/(v(inp) - v(inn))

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
let dc_gain_db = tdm_db[0]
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
print dc_gain_db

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
let cm_dc_gain_db = tcm_db[0]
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
print cm_dc_gain_db
.endc

.end
