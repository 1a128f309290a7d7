* extracted core with OTA1 flattened into it, and OTA1's own cell
.subckt irisum_ota1 VDDA VSS INP INN OUTP OUTN VCM IB EN RST P1 P1B P2 P2B
C0 INN VSS 5f
C1 INP VSS 4f
C2 INN INP 1f
C3 INN tail 1.2f
C4 OUTP VSS 80f
.ends irisum_ota1
.subckt irisum_int1 VDDA VSS VINP VINN VREFP VREFN VCM OUTP OUTN D DB P1 P1B P1E P1EB P2 P2B P2E P2EB RST EN IB
X0 gp xside_p_s sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C0 gp VSS 25f
C1 gp xside_p_s 20f
C2 gp xota_tail 1.2f
C3 gp gn 3f
C4 gn VSS 24f
C5 xside_p_s VSS 40f
C6 xside_p_s xside_p_a 15f
C7 xside_p_s xside_n_s 10f
C8 xside_n_s VSS 45f
C9 xside_n_s P1E 0.5f
C10 OUTP xside_p_l 60f
C11 gp VCM 1f
.ends irisum_int1
