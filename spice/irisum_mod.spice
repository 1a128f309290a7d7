* Irisum modulator top

.subckt irisum_mod VDDA VDDD VSS VINP VINN VREFP VREFN VCM CLK ENABLE RESET DOUT READY

* Wake-up logic on VDDD
xwake VDDD VSS CLK ENABLE RESET bias_en clk_en int_rst READY irisum_wake

* Bias and clocks
xbias VDDA VSS bias_en ib1 ib2 irisum_bias
xclk VDDA VSS CLK clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb cmp irisum_clkgen

* Loop filter
xint1 VDDA VSS VINP VINN VREFP VREFN VCM x1p x1n d db
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib1 irisum_int1
xint2 VDDA VSS x1p x1n VREFP VREFN VCM x2p x2n d db
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib2 irisum_int2

* Quantizer and output pin driver
xcomp VDDA VSS x2p x2n cmp d db bias_en irisum_comp
xdout d VSS VSS VDDA VDDA DOUT sky130_fd_sc_hd__buf_2

* Estimated wire loads of the nets that cross the macro
cw_x1p x1p VSS 20f
cw_x1n x1n VSS 20f
cw_x2p x2p VSS 10f
cw_x2n x2n VSS 10f
cw_d d VSS 15f
cw_db db VSS 15f
cw_p1 p1 VSS 20f
cw_p1b p1b VSS 20f
cw_p1e p1e VSS 20f
cw_p1eb p1eb VSS 20f
cw_p2 p2 VSS 20f
cw_p2b p2b VSS 20f
cw_p2e p2e VSS 20f
cw_p2eb p2eb VSS 20f
cw_cmp cmp VSS 5f
cw_rst int_rst VSS 15f
cw_en bias_en VSS 15f
cw_ib1 ib1 VSS 10f
cw_ib2 ib2 VSS 10f
.ends irisum_mod
