.subckt irisum_int1 gp VSS
Cw0 gp VSS many
.ends
