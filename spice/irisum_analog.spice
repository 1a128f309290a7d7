* Irisum analog part

.subckt irisum_analog VDDA VSS VINP VINN VREFP VREFN VCM CLK DOUT bias_en clk_en int_rst ord3 dhold

* Bias and clocks
xbias VDDA VSS bias_en ib1 ib2 ib3 irisum_bias
xclk VDDA VSS CLK clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb cmp irisum_clkgen

* Loop filter
xint1 VDDA VSS VINP VINN VREFP VREFN VCM x1p x1n d db
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib1 irisum_int1
xint2 VDDA VSS x1p x1n VREFP VREFN VCM x2p x2n d db ord3
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib2 irisum_int2

* Third-order path, biased and clocked only while ord3 is high
xint3 VDDA VSS x2p x2n VCM x3p x3n ord3
+ p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst bias_en ib3 irisum_int3
xsum VDDA VSS VINP VINN x1p x1n x2p x2n x3p x3n VCM yp yn ord3
+ p1 p1b p2 p2b p2e p2eb irisum_sum

* Quantizers and the loop-order select
xcomp1 VDDA VSS x2p x2n cmp1 q1 q1b bias_en irisum_comp
xcomp2 VDDA VSS yp yn cmp2 q2 q2b ord3 irisum_comp
xdsel VDDA VSS cmp ord3 dhold q1 q1b q2 q2b cmp1 cmp2 d db irisum_dsel

* Output pin driver
xdout d VSS VSS VDDA VDDA DOUT sky130_fd_sc_hd__buf_2

* Estimated wire loads of the nets that cross the macro
cw_x1p x1p VSS 20f
cw_x1n x1n VSS 20f
cw_x2p x2p VSS 10f
cw_x2n x2n VSS 10f
cw_x3p x3p VSS 10f
cw_x3n x3n VSS 10f
cw_yp yp VSS 5f
cw_yn yn VSS 5f
cw_d d VSS 15f
cw_db db VSS 15f
cw_q1 q1 VSS 5f
cw_q1b q1b VSS 5f
cw_q2 q2 VSS 5f
cw_q2b q2b VSS 5f
cw_p1 p1 VSS 20f
cw_p1b p1b VSS 20f
cw_p1e p1e VSS 20f
cw_p1eb p1eb VSS 20f
cw_p2 p2 VSS 20f
cw_p2b p2b VSS 20f
cw_p2e p2e VSS 20f
cw_p2eb p2eb VSS 20f
cw_cmp cmp VSS 5f
cw_cmp1 cmp1 VSS 5f
cw_cmp2 cmp2 VSS 5f
cw_rst int_rst VSS 15f
cw_en bias_en VSS 15f
cw_ord3 ord3 VSS 15f
cw_dhold dhold VSS 5f
cw_ib1 ib1 VSS 10f
cw_ib2 ib2 VSS 10f
cw_ib3 ib3 VSS 10f
.ends irisum_analog
