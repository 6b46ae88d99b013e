* the resistor-divider stand-in with mid, O4P and VSS split by series resistors, as an
* extraction names them; each divider still totals its schematic resistance, so at
* VDD 1.8 V mid falls 3.6 mV to 0.8964 V, O4P falls 7.2 mV to 1.1928 V and VSS__b rises
* to 3 mV, while mid__a and O4P__a stay at 0.9 V and 1.2 V
.subckt pmilfd4_core VDD VSS VTUNE IBIAS RF4P RF4N RF2P RF2N O4P O4N
rtop VDD mid__a 10k
rsplit1 mid__a mid 40
rbottom mid VSS 9960
rop VDD O4P__a 10k
rsplit2 O4P__a O4P 120
ropdown O4P VSS 19880
ron VDD O4N 20k
rondown O4N VSS__b 9950
rsplit3 VSS__b VSS 50
rbias IBIAS VSS 10k
rtune VTUNE VSS 100k
rrf4p RF4P VSS 1k
rrf4n RF4N VSS 1k
rrf2p RF2P VSS 1k
rrf2n RF2N VSS 1k
.ends pmilfd4_core
