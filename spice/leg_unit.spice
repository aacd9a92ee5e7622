* Leg unit control

.subckt leg_unit VDD VDDL VSS A B S H GIN GCAL GOUT GHOLD GDUM TRACK FASTB TRK RNG EN5

* line shifters
xshift_a VDD VDDL VSS A LINEA LINEAB level_shift
xshift_b VDD VDDL VSS B LINEB LINEBB level_shift

* tap chains
xdrive_a VDD VSS LINEA A0B A1 A2B A3 gate_drive
xdrive_b VDD VSS LINEB B0B B1 B2B B3 gate_drive

* switch gates
xdecode VDD VSS A0B A1 A2B B1 B2B B3 GIN GCAL GOUT GHOLD GDUM switch_decode

* trim transconductor and hold capacitor
xtrim S H VSS RNG EN5 leg_trim

* slow-mode capacitor
xslow H VSS TRACK FASTB GHOLD TRK slow_hold

.ends leg_unit
