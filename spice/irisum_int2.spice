* Irisum second integrator
*
* Plain bottom-plate delaying integrator, per side: Cs2 samples x1 against
* VCM in phase 1 and dumps onto G2 in phase 2, Cd2 sits at VCM in phase 1 and
* moves to the reference in phase 2.  Over one cycle
*
*   x2[n+1] = x2[n] + (Cs2 / Ci2) x1[n] - (Cd2 / Ci2) v[n]  (0.5 and 0.25)
*
* D = 1 puts VREFP on the P-side DAC plate.  Right-plate switches open on the
* early phases P1E and P2E.  In the third-order loop (ORD3 high) both reference
* selects are open and Cd2's left plate stays at VCM in both phases, so the
* integrator has no DAC and x2[n+1] = x2[n] + (Cs2 / Ci2) x1[n].

.subckt irisum_int2 VDDA VSS VINP VINN VREFP VREFN VCM OUTP OUTN D DB ORD3
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST EN IB

* OTA
xota VDDA VSS gn gp OUTP OUTN VCM IB EN RST P1 P1B P2 P2B irisum_ota2

* reset and loop-order polarities
xrstinv VDDA VSS RST rstb irisum_int2_inv
xordinv VDDA VSS ORD3 ord3b irisum_int2_inv

* Reference selects, both open with ORD3. Each transmission gate needs its
* own complement, because D and DB both low would turn on both PMOS halves
* and join VREFP to VREFN through the DAC node.
xselnor VDDA VSS DB ORD3 dsel irisum_int2_nor
xselinv VDDA VSS dsel dselb irisum_int2_inv
xselbnor VDDA VSS D ORD3 dbsel irisum_int2_nor
xselbinv VDDA VSS dbsel dbselb irisum_int2_inv

* P side
xside_p VDDA VSS VINP VREFP VREFN VCM gp OUTP dsel dselb dbsel dbselb ORD3 ord3b
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST rstb irisum_int2_side

* N side, DAC select swapped
xside_n VDDA VSS VINN VREFP VREFN VCM gn OUTN dbsel dbselb dsel dselb ORD3 ord3b
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST rstb irisum_int2_side
.ends irisum_int2


.subckt irisum_int2_side VDDA VSS VIN VREFP VREFN VCM G OUT SELP SELPB SELN SELNB ORD3 ORD3B
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB

* Cs2 250 fF, one unit
xcs s2 a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cd2 125 fF, half a unit
xcd sd ad sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* Ci2 500 fF, two units
xci1 G OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2 G OUT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Estimated bottom-plate and wire loads
cw_a a VSS 10f
cw_ad ad VSS 6f
cw_s s2 VSS 8f
cw_sd sd VSS 6f
cw_g G VSS 15f
cw_out OUT VSS 30f
cw_dac dac VSS 8f

* Sampling capacitor: x1 then VCM on the left, VCM then G on the right
xsw_in VIN a P1 P1B VDDA VSS irisum_int2_tg
xsw_acm a VCM P2 P2B VDDA VSS irisum_int2_tg
xsw_scm s2 VCM P1E P1EB VDDA VSS irisum_int2_tg
xsw_sg s2 G P2E P2EB VDDA VSS irisum_int2_tg

* DAC capacitor: VCM then the reference on the left
xsw_dcm ad VCM P1 P1B VDDA VSS irisum_int2_tg
xsw_dac ad dac P2 P2B VDDA VSS irisum_int2_tg
xsel_p VREFP dac SELP SELPB VDDA VSS irisum_int2_tg
xsel_n VREFN dac SELN SELNB VDDA VSS irisum_int2_tg
xsel_cm VCM dac ORD3 ORD3B VDDA VSS irisum_int2_tg
xsw_dscm sd VCM P1E P1EB VDDA VSS irisum_int2_tg
xsw_dsg sd G P2E P2EB VDDA VSS irisum_int2_tg

* Reset and park, G at VCM (the OTA ties OUT to VCM)
xrst_g G VCM RST RSTB VDDA VSS irisum_int2_tg
.ends irisum_int2_side


* Transmission gate, LVT for 0.9 V at ss_cold, half the first stage's size
.subckt irisum_int2_tg A B ON ONB VDDA VSS
xn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp A ONB B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends irisum_int2_tg


* Reset inverter, long channel and high-threshold PMOS for sleep leakage
.subckt irisum_int2_inv VDDA VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends irisum_int2_inv


* Select gate, long channel and high-threshold PMOS as the reset inverter
.subckt irisum_int2_nor VDDA VSS A B Y
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa mid A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
xpb Y B mid VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.48 as=0.48 pd=3.94 ps=3.94
.ends irisum_int2_nor
