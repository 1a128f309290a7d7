* Irisum two-phase clock generator

.subckt irisum_clkgen VDDA VSS CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB CMP

* resample EN on the falling CLK edge, so the first phase after enabling is a whole phase 2
xclkb CLK VSS VSS VDDA VDDA clkb sky130_fd_sc_hd__inv_1

* EN also clears the flop, so both phases fall with EN and stay low whether
* CLK then runs or stops high or low
xsample clkb EN EN VSS VSS VDDA VDDA en_s en_sb sky130_fd_sc_hd__dfrbp_1

* phase requests, each held off by the other phase fed back through a delay
xreq1 clkb en_sb fb2 VSS VSS VDDA VDDA a1 sky130_fd_sc_hd__nor3_1
xreq2 CLK en_sb fb1 VSS VSS VDDA VDDA a2 sky130_fd_sc_hd__nor3_1

* late phases fall one early delay after the early phases
xlate1 a1 a1d VSS VSS VDDA VDDA l1 sky130_fd_sc_hd__or2_0
xlate2 a2 a2d VSS VSS VDDA VDDA l2 sky130_fd_sc_hd__or2_0

* early delay: L = 2.5 um pairs give a 4 ns lead at ff_hot and 9.5 ns at ss_cold
XMe1n1 a1m a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1p1 a1m a1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1n2 a1d a1m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe1p2 a1d a1m VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2n1 a2m a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p1 a2m a2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2n2 a2d a2m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p2 a2d a2m VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* non-overlap delay from each late phase output back to the other request:
* L = 4 um pairs give 12 ns at ff_hot and 28 ns at ss_cold, inside 5 to 50 ns
XMo1n1 p1m P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo1p1 p1m P1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo1n2 fb1 p1m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo1p2 fb1 p1m VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2n1 p2m P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2p1 p2m P2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2n2 fb2 p2m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2p2 fb2 p2m VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers: the true output takes two stages and the complement one, from the same node
* minimum first stages, as they load only the drivers; inv_1-sized drivers swing 150 fF in about 1 ns
XMd1en a1b a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1ep a1b a1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1en P1E a1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMp1ep P1E a1b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1ebn P1EB a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMp1ebp P1EB a1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1ln l1b l1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1lp l1b l1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1n P1 l1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMp1p P1 l1b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1bn P1B l1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMp1bp P1B l1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2en a2b a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2ep a2b a2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2en P2E a2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMp2ep P2E a2b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2ebn P2EB a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMp2ebp P2EB a2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2ln l2b l2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2lp l2b l2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2n P2 l2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMp2p P2 l2b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2bn P2B l2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMp2bp P2B l2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator clock, minimum size for 20 fF, buffered from P1 so that it rises just after P1
XMc1n cmpb P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc1p cmpb P1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2n CMP cmpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2p CMP cmpb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimate on the feedback and request nets
Cwire_fb1 fb1 VSS 2f
Cwire_fb2 fb2 VSS 2f
Cwire_a1 a1 VSS 2f
Cwire_a2 a2 VSS 2f

.ends irisum_clkgen
