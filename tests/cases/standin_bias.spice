* stand-in for pmilfd4_core with fixed bias voltages, written for the headroom bench tests
* @name@ fields are filled by the test
.subckt pmilfd4_core VDD VSS VTUNE IBIAS RF4P RF4N RF2P RF2N O4P O4N
vg5 g5 VSS 0.85
vg6 g6 VSS 0.85
vsa sa VSS @sa@
vsb sb VSS @sb@
vg1 g1 VSS 1.3
vg2 g2 VSS 1.3
vg3 g3 VSS 1.3
vg4 g4 VSS 1.3
vt1 t1 VSS @t1@
vt2 t2 VSS 0.85
vt3 t3 VSS 0.85
vt4 t4 VSS 0.85
vlg vlg VSS 0.6
vb2 vb2 VSS 1.34
ro4p O4P VSS 1k
ro4n O4N VSS 1k
rbias IBIAS VSS 10k
rload VDD VSS 3.6k
.ends pmilfd4_core
