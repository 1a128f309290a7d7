Irisum model parameters: output range of OTA1 and OTA2

* Each OTA integrates a constant current on its own integrating capacitor
* (Ci 4 pF for OTA1, Ci2 500 fF for OTA2), first up past its positive limit,
* then down past its negative one, at 20 mV/us.  The model takes as each
* OTA's range the output at which its input error has risen 1 mV above its
* value at small outputs.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 100

* Bias block at the corner
xbias vdda 0 en ib1 ib2 ib3 irisum_bias

* Static controls through kit buffers: EN high, RST low, P2 high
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

* OTA1 on Ci, side P feeding INN
xota1 vdda 0 gn1 gp1 outp1 outn1 vcm ib1 en rst p1 p1b p2 p2b irisum_ota1
xci1p gp1 outp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xci1n gn1 outn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
iramp1 gp1 gn1 dc 0 pwl(0 0 1u 0 1.1u 80n 96u 80n 96.2u -80n 286u -80n 286.1u 0)

* OTA2 on Ci2
xota2 vdda 0 gn2 gp2 outp2 outn2 vcm ib2 en rst p1 p1b p2 p2b irisum_ota2
xci2p gp2 outp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
xci2n gn2 outn2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
iramp2 gp2 gn2 dc 0 pwl(0 0 1u 0 1.1u 10n 96u 10n 96.2u -10n 286u -10n 286.1u 0)

* DC closure only, and each control node held by about its refresh
* capacitors' average conductance, from a source that sets vcm - vbn
* across the sense capacitors as the refresh does
rdc1p outp1 gp1 100g
rdc1n outn1 gn1 100g
bref1 cmref1 0 v = v(xota1.vbn) + 0.5*(v(outp1) + v(outn1)) - v(vcm)
rdcc1 cmref1 xota1.cmfb 20meg
rdc2p outp2 gp2 100g
rdc2n outn2 gn2 100g
bref2 cmref2 0 v = v(xota2.vbn) + 0.5*(v(outp2) + v(outn2)) - v(vcm)
rdcc2 cmref2 xota2.cmfb 40meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp1) v(outn1) v(gp1) v(gn1) v(outp2) v(outn2) v(gp2) v(gn2)
tran 100n 290u
let out1 = v(outp1) - v(outn1)
let err1 = v(gn1) - v(gp1)
let out2 = v(outp2) - v(outn2)
let err2 = v(gn2) - v(gp2)
wrdata ota_swing.txt out1 err1 out2 err2
.endc
.end
