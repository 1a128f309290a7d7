* Irisum first integrator, correlated double sampling
*
* Each side carries three capacitor groups around the summing node S and the
* OTA input G.  Ch sits between S and G for good; Ci's left plate L moves.
*
*   phase  S         Cs plates (A, S)   Ci plates (L, OUT)
*   1      VCM       VIN, S             G, OUT
*   2      floating  VDAC, S            S, OUT
*
* With OTA gain a and offset Vos, Ch stores VCM - VG1 in phase 1.  In phase 2
* the charge Cs (VIN - VDAC) leaves S, and S settles at VCM + (VG2 - VG1), so
* over the two phases
*
*   Ci (x1[n+1] - x1[n]) = Cs (VIN[n] - VDAC[n]) + O(x1 / a^2) + O(Vos / a)
*
* The OTA error that Ch stored cancels, which leaves the integrator leak second
* order in 1/a and the offset near Vos / a.  The output read in phase 1 is x1
* within Vos + x1 / a, which the next stage samples.
*
* Side P samples VINP, takes its G to the OTA's INN input and feeds back from
* OUTP, so x1 = OUTP - OUTN grows with VINP - VINN.  D = 1 puts VREFP on the
* P-side DAC plate.  S switches open on the early phases P1E and P2E, input
* and DAC switches on P1 and P2 (bottom-plate sampling).

.subckt irisum_int1 VDDA VSS VINP VINN VREFP VREFN VCM OUTP OUTN D DB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST EN IB

* OTA
xota VDDA VSS gn gp OUTP OUTN VCM IB EN RST P1 P1B P2 P2B irisum_ota1

* reset polarity for the transmission gates
xrstinv VDDA VSS RST rstb irisum_int1_inv

* P side
xside_p VDDA VSS VINP VREFP VREFN VCM gp OUTP D DB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST rstb irisum_int1_side

* N side, DAC select swapped
xside_n VDDA VSS VINN VREFP VREFN VCM gn OUTN DB D
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST rstb irisum_int1_side
.ends irisum_int1


* One side: Cs 1 pF, Ch 1.5 pF, Ci 4 pF in 250 fF cap_mim_m3_1 units
.subckt irisum_int1_side VDDA VSS VIN VREFP VREFN VCM G OUT D DB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB

* Cs, 4 units (input plate a on the bottom, driven side)
xcs1 s a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2 s a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs3 s a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs4 s a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Ch, 6 units, bottom plate on S so that G carries the least parasitic
xch1 G s sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch2 G s sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch3 G s sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch4 G s sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch5 G s sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch6 G s sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Ci, 16 units, bottom plate on the OTA output
xci1 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci3 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci4 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci5 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci6 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci7 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci8 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci9 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci10 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci11 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci12 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci13 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci14 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci15 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci16 l OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Input switch, opens on P1 after S
xsw_in VIN a P1 P1B VDDA VSS irisum_int1_tg

* DAC switch and reference select
xsw_dac dac a P2 P2B VDDA VSS irisum_int1_tg
xsel_p VREFP dac D DB VDDA VSS irisum_int1_tg
xsel_n VREFN dac DB D VDDA VSS irisum_int1_tg

* S to VCM, opens first on P1E
xsw_s s VCM P1E P1EB VDDA VSS irisum_int1_tg

* Ci left plate to G in phase 1, to S in phase 2
xsw_lg l G P1E P1EB VDDA VSS irisum_int1_tg
xsw_ls l s P2E P2EB VDDA VSS irisum_int1_tg

* Reset and park, S, G and L at VCM (the OTA ties OUT to VCM)
xrst_s s VCM RST RSTB VDDA VSS irisum_int1_tg
xrst_g G VCM RST RSTB VDDA VSS irisum_int1_tg
xrst_l l VCM RST RSTB VDDA VSS irisum_int1_tg
.ends irisum_int1_side


* Transmission gate on low-threshold devices.  Standard-threshold gates near
* 0.9 V are off at ss_cold and 1.62 V (about 300 kohm), the LVT pair stays
* near 10 kohm there.
.subckt irisum_int1_tg A B ON ONB VDDA VSS
* NMOS 1/0.15 LVT, least charge for its conductance
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS 2/0.35 LVT, the kit's shortest LVT PMOS, doubled for mobility
xp A ONB B VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends irisum_int1_tg


* Reset inverter, long channel and high-threshold PMOS for sleep leakage
.subckt irisum_int1_inv VDDA VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends irisum_int1_inv
