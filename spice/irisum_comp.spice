* Irisum comparator
.subckt irisum_comp VDDA VSS INP INN CLK Q QB EN

* tail, off while CLK is low
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, moderate size to limit kickback into the integrator
xinp da INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn db INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch, outn falls when INP is higher
xlna outn outp da VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb outp outn db VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa outn outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb outp outn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge every internal node to VDDA so that no decision is remembered.
* The tail is precharged too, because left floating it holds the larger input
* of the last cycle less a threshold and so remembers a large input.
xpca outn clkd VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcb outp clkd VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Precharge the outputs from CLK delayed by about 1 ns, so the tail is off
* before they rise. With both on at the end of a decision the rising low
* output turned the latch over and the set-reset latch took the new value.
xdl1n clki CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl1p clki CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2n clkd clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2p clkd clki VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcc da CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcd db CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpct tail CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pass a decision to the set-reset latch only while CLK is high. CLK falls
* before the delayed precharge lifts the low output, so the requests are
* both inactive through the precharge. The gates also isolate the latch
* nodes from the set-reset gates, whose input capacitance depends on the
* held state.
xisn outn CLK VSS VSS VDDA VDDA setg sky130_fd_sc_hd__or2b_1
xisp outp CLK VSS VSS VDDA VDDA resetg sky130_fd_sc_hd__or2b_1

* Lock the first complete decision until CLK falls. A request counts once it
* is low with the other high, so the common dip of both outputs early in a
* slow decision locks nothing, and a held set blocks any later reset (and the
* reset the set). A regenerated StrongARM sits for most of phase 1 with the
* phase edges around it, and a long solver step there has flipped it: the
* lock keeps such a flip from reaching Q.
xsreq setg resetg VSS VSS VDDA VDDA setreq sky130_fd_sc_hd__and2b_1
xrreq resetg setg VSS VSS VDDA VDDA resetreq sky130_fd_sc_hd__and2b_1
xshold setreq sethold CLK VSS VSS VDDA VDDA sethold sky130_fd_sc_hd__o21a_1
xrhold resetreq resethold CLK VSS VSS VDDA VDDA resethold sky130_fd_sc_hd__o21a_1
xsblk setg resethold VSS VSS VDDA VDDA setb sky130_fd_sc_hd__or2_1
xrblk resetg sethold VSS VSS VDDA VDDA resetb sky130_fd_sc_hd__or2_1

* NAND set-reset latch, EN low forces qbi high and so Q low
xsrq setb qbi VDDA VSS VSS VDDA VDDA qi sky130_fd_sc_hd__nand3_1
xsrqb resetb qi EN VSS VSS VDDA VDDA qbi sky130_fd_sc_hd__nand3_1

* About 100 fF on each latch node. The kit gates' own few femtofarads hold
* less charge than the solver's charge tolerance, so a latch that one long
* step flipped at a phase edge, with both requests inactive, passed the
* truncation check at trtol 7. With this load a flip is a charge error that
* the check rejects, and a kick from the phase lines must be ten times larger
* to disturb the latch. It slows Q by about 4.5 ns and adds 0.09 uA at ss_cold.
xcqi qi VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcqbi qbi VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output buffers for the DAC switch gates and DOUT
xbq qi VSS VSS VDDA VDDA Q sky130_fd_sc_hd__buf_4
xbqb qbi VSS VSS VDDA VDDA QB sky130_fd_sc_hd__buf_4

* estimated wire load
cwq Q VSS 5f
cwqb QB VSS 5f
.ends irisum_comp
