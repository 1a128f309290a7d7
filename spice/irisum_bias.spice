* Irisum bias generator
.subckt irisum_bias VDDA VSS EN IB1 IB2 IB3

* enable inverter
xinvp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sleep clamps, every bias gate to its off rail
xclp vp EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclc vpc EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcly kick EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcln vn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS pair, ratio 8, weak inversion at 0.25 uA
xm1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a vp vn deg VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b vp vn deg VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c vp vn deg VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d vp vn deg VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2e vp vn deg VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2f vp vn deg VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2g vp vn deg VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2h vp vn deg VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, about 280 kohm in six segments
xr1 deg r1 VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=46.5
xr6 r5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=46.5

* PMOS mirror with wide-swing cascodes, long L for matching
xp3 a3 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3c vp vpc a3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 a4 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4c vn vpc a4 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, half a unit through a long diode
xnc vpc vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc vpc vpc VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IB1 output, two units
xo1a ao1 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1b ao1 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1ca IB1 vpc ao1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1cb IB1 vpc ao1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB2 output, one unit
xo2 ao2 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2c IB2 vpc ao2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB3 output for the third integrator, one unit. irisum_int3 opens its end in
* second-order mode, which starves this branch.
xo3 ao3 vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3c IB3 vpc ao3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up: enb falling or the supply rising pulls kick low, and the injector feeds vn
* until a cascoded mirror copy restores kick. The copy is cascoded so that a low vp with
* the cascodes still off (seen at ff_hot during a supply ramp) does not end the kick.
xinj vn kick VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst ars vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstc kick vpc ars VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck kick enb sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* keeper for kick on slow ramps: its off-state leakage outweighs the PMOS leakage into
* kick at hot, and the mirror copy outweighs it once the loop runs
xkeep kick VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire load
cwvp vp VSS 5f
cwvn vn VSS 5f
cwvpc vpc VSS 3f
.ends irisum_bias
