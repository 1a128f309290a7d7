* Irisum wake-up logic in Icarus

* The synthesized gate-level netlist of irisum_wake runs in Icarus through
* d_cosim, with the kit's functional cell models at 0.3 ns a gate, so its
* flip-flops switch as events and no solver step can race them. This cell is
* the analog side of one copy: the pins of the kit-cell netlist, receivers on
* VDDD, the bridges at half of the corner's VDDD, and the kit buf_2 that the
* netlist has on every output, so no ideal source drives an analog block.
*
* Icarus runs one design in an ngspice process, so the deck places the one
* d_cosim instance of all its copies, with the model irisum_wake_logic and
* the path of its compiled logic under $ROOT, which only the deck's own text
* has: build/wake/irisum_wake_cosim.vvp for one copy and
* build/wake/irisum_wake_cosim3.vvp for three (make cosim).

.subckt irisum_wake_cosim VDDD VSS CLK ENABLE RESET ORDER BIAS_EN CLK_EN INT_RST READY ORD3 DHOLD
+ clk_d enable_d reset_d order_d bias_en_d clk_en_d int_rst_d ready_d ord3_d dhold_d

* receivers, and the clock pins of the eleven flip-flops with the clock net
xrclk CLK VSS VSS VDDD VDDD clk_r sky130_fd_sc_hd__buf_1
xren ENABLE VSS VSS VDDD VDDD enable_r sky130_fd_sc_hd__buf_1
xrrst RESET VSS VSS VDDD VDDD reset_r sky130_fd_sc_hd__buf_1
xrord ORDER VSS VSS VDDD VDDD order_r sky130_fd_sc_hd__buf_1
cclk_pins CLK VSS 20f

* Bridges. An unknown output at time zero reads low: all off, and RESET
* sets int_rst and dhold within a nanosecond.
ain [clk_r enable_r reset_r order_r] [clk_d enable_d reset_d order_d] irisum_wake_in
aout [bias_en_d clk_en_d int_rst_d ready_d ord3_d dhold_d] [bias_en_q clk_en_q int_rst_q ready_q ord3_q dhold_q]
+ irisum_wake_out
.model irisum_wake_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n
.model irisum_wake_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.1n t_fall=0.1n

* output buffers, as in the kit-cell netlist
xbuf_bias_en bias_en_q VSS VSS VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_2
xbuf_clk_en clk_en_q VSS VSS VDDD VDDD CLK_EN sky130_fd_sc_hd__buf_2
xbuf_int_rst int_rst_q VSS VSS VDDD VDDD INT_RST sky130_fd_sc_hd__buf_2
xbuf_ready ready_q VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2
xbuf_ord3 ord3_q VSS VSS VDDD VDDD ORD3 sky130_fd_sc_hd__buf_2
xbuf_dhold dhold_q VSS VSS VDDD VDDD DHOLD sky130_fd_sc_hd__buf_2
.ends irisum_wake_cosim
