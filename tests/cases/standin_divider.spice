* stand-in for pmilfd4_core of resistor dividers, written for the rest-point tests;
* at VDD 1.8 V and IBIAS 50 uA it rests at mid 0.9 V, O4P 1.2 V, O4N 0.6 V and IBIAS 0.5 V
.subckt pmilfd4_core VDD VSS VTUNE IBIAS RF4P RF4N RF2P RF2N O4P O4N
rtop VDD mid 10k
rbottom mid VSS 10k
rop VDD O4P 10k
ropdown O4P VSS 20k
ron VDD O4N 20k
rondown O4N VSS 10k
rbias IBIAS VSS 10k
rtune VTUNE VSS 100k
rrf4p RF4P VSS 1k
rrf4n RF4N VSS 1k
rrf2p RF2P VSS 1k
rrf2n RF2N VSS 1k
.ends pmilfd4_core
