* OTA1 holds more at its input than the core around it
.subckt irisum_ota1 VDDA VSS INP INN OUTP OUTN VCM IB EN RST P1 P1B P2 P2B
C0 INN VSS 30f
.ends irisum_ota1
.subckt irisum_int1 VDDA VSS gp gn
C0 gp VSS 25f
C1 xside_p_s VSS 40f
.ends irisum_int1
