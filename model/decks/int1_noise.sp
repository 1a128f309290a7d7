Irisum model parameters: first-integrator noise from .noise

* Two networks around OTA1, each integrated from 10 kHz, because CDS removes
* the slower noise and the sampled noise is broadband.  ngspice's integrated
* noise is in volts rms.
*
* The phase-1 network (10 kohm sources, input switches, Cs, Ch, the S
* switches to VCM, Ci with its left plate on G, and OTA1 holding G through
* it) gives the noise of the voltages that the switches freeze when phase 1
* ends, weighted by the lasting step each leaves in x1 (k_input on Cs's
* input plate, k_summing on S, k_gate on G, k_left on Ci's left plate,
* k_output on OUT, from the CDS phase-table model), both sides.  The model
* sets the weights, and the breakdown printed after the figure separates
* OTA1's part from the switches'.
*
* The integrating-phase network (the ota1_loop bench's, closed) gives OTA1's
* noise at the output when phase 2 ends.  Both networks take G's and S's
* wiring from core_wiring.spice, which the model writes from the extracted
* core.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp_src vrp_src 0 {vrefp}
rrp vrp_src vrefp 100
vrn_src vrn_src 0 {vrefn}
rrn vrn_src vrefn 100

* Static controls through kit buffers
ven_src en_src 0 {vddd}
vlow_src low_src 0 0
vhigh_src high_src 0 {vddd}
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vddd vddd low sky130_fd_sc_hd__buf_2
xbhigh high_src 0 0 vddd vddd high sky130_fd_sc_hd__buf_2

* Transmission gate of the core, on
.subckt int1_tg a b vdda
xn a vdda b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a 0 b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends int1_tg

* Phase 1: S at VCM, Cs on the input, Ci between G and OUT
.subckt int1_phase1 vdda vinp vinn en low high sample k_input=1 k_summing=0 k_gate=0 k_left=0 k_output=0
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100
xbias vdda 0 en ib ib2 ib3 irisum_bias
xota vdda 0 gn gp outp outn vcm ib en low high low low high irisum_ota1
xinp vinp ap vdda int1_tg
xcsp sp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xsp sp vcm vdda int1_tg
xchp gp sp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcip lp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xlgp lp gp vdda int1_tg
xinn vinn an vdda int1_tg
xcsn sn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xsn sn vcm vdda int1_tg
xchn gn sn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcin ln outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xlgn ln gn vdda int1_tg
.include core_wiring.spice
* the second integrator samples x1 in this phase: Cs2 and its wire
cnextp outp 0 260f
cnextn outn 0 260f
* DC closure only, noiseless so that it adds no kT/C of its own
rdcp outp gp 100g noisy=0
rdcn outn gn 100g noisy=0
bref cmref 0 v = v(xota.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rdcc cmref xota.cmfb 20meg noisy=0
bsample sample 0 v = k_input*(v(ap) - v(an)) + k_summing*(v(sp) - v(sn))
+ + k_gate*(v(gp) - v(gn)) + k_left*(v(lp) - v(ln)) + k_output*(v(outp) - v(outn))
.ends int1_phase1

* Phase 2: OUT - Ci - switch - S - Ch - G, S - Cs - DAC switch - reference, D = 1
.subckt int1_phase2 vdda vrefp vrefn en low high outp outn
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 100
xbias vdda 0 en ib ib2 ib3 irisum_bias
xota vdda 0 gn gp outp outn vcm ib en low low high high low irisum_ota1
xcip lp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xlsp lp sp vdda int1_tg
xchp gp sp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcsp sp ap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xdacp ap dacp vdda int1_tg
xselp vrefp dacp vdda int1_tg
xcin ln outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xlsn ln sn vdda int1_tg
xchn gn sn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcsn sn an sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xdacn an dacn vdda int1_tg
xseln vrefn dacn vdda int1_tg
.include core_wiring.spice
* the second integrator's sampling switch is open in this phase
cnextp outp 0 10f
cnextn outn 0 10f
rdcp outp gp 100g noisy=0
rdcn outn gn 100g noisy=0
rdsp sp vcm 100g noisy=0
rdsn sn vcm 100g noisy=0
bref cmref 0 v = v(xota.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rdcc cmref xota.cmfb 20meg noisy=0
.ends int1_phase2

* Inputs at VCM from 10 kohm
vinp_src inp_src 0 dc {vcm} ac 1
rinp inp_src vinp 10k
vinn_src inn_src 0 dc {vcm}
rinn inn_src vinn 10k

xsample vdda vinp vinn en low high sample int1_phase1
+ k_input={k_input} k_summing={k_summing} k_gate={k_gate} k_left={k_left} k_output={k_output}
xintegrate vdda vrefp vrefn en low high outp outn int1_phase2

.control
set num_threads=1

* frozen voltages of phase 1, both sides, with the breakdown by source
noise v(sample) vinp_src dec 20 10k 10g 1
setplot noise2
let sample_noise_uv = 1e6 * onoise_total
print sample_noise_uv
echo phase-1 network breakdown
print all

* noise at the output when phase 2 ends, differential
noise v(outp, outn) vinp_src dec 20 10k 10g
setplot noise4
let ota_noise_uv = 1e6 * onoise_total
print ota_noise_uv
.endc
.end
