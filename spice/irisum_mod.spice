* Irisum modulator top

.subckt irisum_mod VDDA VDDD VSS VINP VINN VREFP VREFN VCM CLK ENABLE RESET ORDER DOUT READY

* Wake-up logic on VDDD
xwake VDDD VSS CLK ENABLE RESET ORDER bias_en clk_en int_rst READY ord3 dhold irisum_wake

* Bias, clocks, loop filter, quantizers and the DOUT driver on VDDA
xanalog VDDA VSS VINP VINN VREFP VREFN VCM CLK DOUT bias_en clk_en int_rst ord3 dhold irisum_analog
.ends irisum_mod
