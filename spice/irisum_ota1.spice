* Irisum OTA1
.subckt irisum_ota1 VDDA VSS INP INN OUTP OUTN VCM IB EN RST P1 P1B P2 P2B

* enable and reset complements, long channel for low leakage
XIEN_P enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEN_N enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRST_P rstb RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRST_N rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference input, a cascoded diode: IB flows through RN and the cascode into MB0,
* so vcn sits IB*RN above vbn and MB0 works at the same drain voltage as the sinks
XRN IB vbn VSS sky130_fd_pr__res_high_po w=0.35 l=380
XMC0 vbn IB ncas0 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0 ncas0 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 0.5 pF on vbn against the refresh switch kicks
XCB vbn VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* pmos bias branch, 0.5 uA, cascoded the same way: vcp sits I*RP below vbp
XMC1 vcp IB ncas1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 ncas1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP vbp vcp VSS sky130_fd_pr__res_high_po w=0.35 l=340
XMPC0 vbp vcp pcas0 VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD pcas0 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 6 uA
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, weak inversion for gm near 70 uS at 3 uA
XM1 foldn INP tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 foldp INN tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* top sources, 6 uA each, weak inversion for about 0.19 V of drain headroom
XMP1 foldn vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 foldp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascodes, 3 uA each
XMPC1 OUTN vcp foldn VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 OUTP vcp foldp VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascodes, 3 uA each
XMNC1 OUTN IB sinkn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 OUTP IB sinkp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sinks, 3 uA each, set by the common-mode feedback
XMNS1 sinkn cmfbg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS2 sinkp cmfbg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense capacitors, 200 fF
XCCP OUTP cmfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCCN OUTN cmfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Split the control node from the sink gates with about 1.5 kohm (l=0.51, because
* Magic draws a 0.34 um wide body at l=0.5, under the 0.35 um rule). Its pole is
* above 200 MHz, and the loop bench breaks the common-mode loop across it.
XRG cmfb cmfbg VSS sky130_fd_pr__res_high_po w=0.35 l=0.51

* refresh capacitors, 50 fF, charged to vcm - vbn on P2, across the sense capacitors on P1
XCRP refp_t refp_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCRN refn_t refn_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Switches that pass vcm or the outputs are low-threshold gates, because
* standard ones near 0.9 V are hundreds of kohm at ss_cold.

* refresh switches on P2
XSR1N refp_t P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR1P refp_t P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR2N refn_t P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR2P refn_t P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR3 refp_b P2 vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR4 refn_b P2 vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* transfer switches on P1
XST1N refp_t P1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XST1P refp_t P1B OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XST2N refn_t P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XST2P refn_t P1B OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XST3 refp_b P1 cmfb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XST4 refn_b P1 cmfb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset: outputs to vcm, control node and refresh capacitors to their operating values
XSX1N OUTP RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSX1P OUTP rstb VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSX2N OUTN RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSX2P OUTN rstb VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSX3 cmfb RST vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSX4N refp_t RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSX4P refp_t rstb VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSX5N refn_t RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSX5P refn_t rstb VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSX6 refp_b RST vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSX7 refn_b RST vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sleep: every gate to its off rail
XSD1 IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD2 vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD3 cmfbg enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU1 vbp EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU2 vcp EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
