Irisum model parameters: second-integrator noise from .noise

* The sampling network of one side in phase 1 (x1 from OTA1's output, input
* switch, Cs2 and the S switch to VCM) gives the noise held across Cs2.  OTA2
* in its integrating-phase network (as in the loop bench, loop closed) gives
* the noise left at x2 when phase 2 ends.  Both are integrated from 10 kHz,
* and ngspice's integrated noise is in volts rms.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 100
vrp_src vrp_src 0 {vrefp}
rrp vrp_src vrefp 100
vrn_src vrn_src 0 {vrefn}
rrn vrn_src vrefn 100

* Sampling network, phase 1
vin_src vin 0 dc {vcm} ac 1
xswin_n vin vdda a 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xswin_p vin 0 a vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs s a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsws_n s vdda vcm 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsws_p s 0 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA2 in its integrating phase, biased from the bias block at the corner
xbias vdda 0 en ib1 ib ib3 irisum_bias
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
xota vdda 0 gp gn outp outn vcm ib en rst p1 p1b p2 p2b irisum_ota2

* OUTP side feeding INN: Ci2 from OUT to G, Cs2 and Cd2 from G to their switches
xcip outp gn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
xcsp gn csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsw1n csp vdda vcm 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsw1p csp 0 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdp gn cdp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xsw2n cdp vdda vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsw2p cdp 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpgn gn 0 0.1p

* OUTN side feeding INP
xcin outn gp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
xcsn gp csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsw3n csn vdda vcm 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsw3p csn 0 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdn gp cdn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xsw4n cdn vdda vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsw4p cdn 0 vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpgp gp 0 0.1p

* comparator input
ccmpp outp 0 20f
ccmpn outn 0 20f

* DC closure only, noiseless so that it adds no kT/C of its own
rdcp outp gn 100g noisy=0
rdcn outn gp 100g noisy=0
bref cmref 0 v = v(xota.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rdcc cmref xota.cmfb 40meg noisy=0

.control
set num_threads=1

* noise held across Cs2, one side
noise v(a, s) vin_src dec 20 10k 10g
setplot noise2
let cs_noise_uv = 1e6 * onoise_total
print cs_noise_uv

* noise at x2 when phase 2 ends, differential
noise v(outp, outn) vin_src dec 20 10k 10g
setplot noise4
let ota_noise_uv = 1e6 * onoise_total
print ota_noise_uv
.endc
.end
