Irisum model parameters: first-integrator noise from .noise

* Two networks, each integrated from 10 kHz, because CDS removes the slower
* noise and the sampled noise is broadband.  ngspice's integrated noise is in
* volts rms.  The sampling network of one side in phase 1 (10 kohm source,
* input switch, Cs, Ch and the S switch to VCM) gives the charge that S holds
* when its switch opens, which phase 2 moves onto Ci, read as a voltage across
* Cs.  OTA1 in its integrating-phase network (the loop bench's, closed) gives
* the noise at the output, DAC switches included.

.param iref = 0.5u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 100
vrp_src vrp_src 0 {vrefp}
rrp vrp_src vrefp 100
vrn_src vrn_src 0 {vrefn}
rrn vrn_src vrefn 100

* Sampling network, phase 1
vin_src in_src 0 dc {vcm} ac 1
rin in_src vin 10k
xswin_n vin vdda a 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswin_p vin 0 a vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs s a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xch g_held s sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xsws_n s vdda vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsws_p s 0 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* G is held by OTA1's feedback in phase 1
vg_held g_held vcm 0

* S's charge over Cs: Cs (VS - VA) + Ch (VS - VG), Ch = 1.5 Cs
bisland island 0 v = v(s) - v(a) + 1.5*(v(s) - v(g_held))

* OTA1 in its integrating phase, with the bias block's current as a source
iib 0 ib {iref}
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
xota vdda 0 gp gn outp outn vcm ib en rst p1 p1b p2 p2b irisum_ota1

* OUTP side feeding INN: OUT - Ci - switch - S - Ch - G, S - Cs - switch - DAC
xcip outp cip sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xsw1n cip vdda sp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1p cip 0 sp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchp sp gn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcsp sp dacp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xsw2n dacp vdda selp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2p dacp 0 selp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel2n selp vdda vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2p selp 0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpsp sp 0 0.2p
cpgn gn 0 0.3p

* OUTN side feeding INP
xcin outn cin sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xsw3n cin vdda sn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3p cin 0 sn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchn sn gp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=6
xcsn sn dacn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4
xsw4n dacn vdda seln 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4p dacn 0 seln vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel4n seln vdda vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4p seln 0 vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpsn sn 0 0.2p
cpgp gp 0 0.3p

* next stage's switch and wire
cnextp outp 0 10f
cnextn outn 0 10f

* DC closure only, noiseless so that it adds no kT/C of its own
rdcp outp gn 100g noisy=0
rdcn outn gp 100g noisy=0
rdsp sp vcm 100g noisy=0
rdsn sn vcm 100g noisy=0
bref cmref 0 v = v(xota.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rdcc cmref xota.cmfb 20meg noisy=0

.control
set num_threads=1

* charge held on S, one side, over Cs
noise v(island) vin_src dec 20 10k 10g
setplot noise2
let cs_noise_uv = 1e6 * onoise_total
print cs_noise_uv

* noise at the output when phase 2 ends, differential
noise v(outp, outn) vin_src dec 20 10k 10g
setplot noise4
let ota_noise_uv = 1e6 * onoise_total
print ota_noise_uv
.endc
.end
