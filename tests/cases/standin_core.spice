* stand-in for pmilfd4_core with a known tuning curve, written for the bench tests
* @name@ fields are filled by the test: frequency in GHz as f0 + slope * (VTUNE - 0.3),
* scaled by 1 + push1 * dv + push2 * dv^2 with dv = VDD - 1.8, alive below VTUNE = vdead,
* an output amplitude of amp V a side reached linearly over ramp_ns, and a VDD current
* of core_ma + ma_slope * VTUNE mA
.subckt pmilfd4_core VDD VSS VTUNE IBIAS RF4P RF4N RF2P RF2N O4P O4N
ro1p o1p VSS 1k
ro1n o1n VSS 1k
rbias IBIAS VSS 10k
.param f0=@f0@ slope=@slope@ push1=@push1@ push2=@push2@ vdead=@vdead@ amp=@amp@ ramp=@ramp_ns@
bfreq freq VSS V = (f0 + slope * (V(VTUNE) - 0.3)) * (1 + push1 * (V(VDD) - 1.8) + push2 * (V(VDD) - 1.8) * (V(VDD) - 1.8))
rfreq freq VSS 1meg
benv envelope VSS V = amp * (V(VTUNE) < vdead ? 1 : 0) * min(1, time / (ramp * 1e-9))
renv envelope VSS 1meg
bp O4P VSS V = 1.5 + V(envelope) * sin(2 * pi * V(freq) * 1e9 * time)
bn O4N VSS V = 1.5 - V(envelope) * sin(2 * pi * V(freq) * 1e9 * time)
gcore VDD VSS cur='(@core_ma@ + @ma_slope@ * V(VTUNE)) * 1e-3'
.ends pmilfd4_core
