* stand-in for pmilfd4_core that locks by Adler's equation, written for the lock and supply step bench tests
* @name@ fields are filled by the test: node phase holds the output phase in turns, driven at the
* free-running frequency f = f0 + slope * (VTUNE - 0.3) - pull + push * (VDD - 1.8) in GHz and by
* injections of kinj at ratio mdiv and kinj2 at ratio mdiv2, in turns per second and volt, from the
* input V(input) = V(RF4P, RF4N) + V(RF2P, RF2N), so one stand-in serves the RF4 and the RF2 bench;
* the pull comes from the input power, so it acts only with an input applied, and the output has amp V
* a side after ramp_ns
* with V(input) = A sin(2 pi fin t) and psi = fin t - mdiv * phase, the difference half of the
* product gives d psi / dt = fin - mdiv * f - (mdiv * kinj * A / 2) sin(2 pi psi), so the ring locks
* for fin within mdiv * f +/- mdiv * kinj * A / 2
* the sum-frequency half moves both edges down by (mdiv * kinj * A / 2)^2 / (4 fin), a quarter of a
* 6.25 MHz edge step at an 8 % range, so the term in (kinj * V(input))^2 cancels it; what remains is
* under 0.1 of a step up to a 20 % range
* the supply: node down rises from 0 to 1 within about 0.3 ns once VDD falls below 1.75 V, halfway
* down the 100 mV step from 1.8 V, and node up does the same once VDD is back above 1.75 V after
* that; the outputs show the phase plus shift plus jumpdown times V(down) plus jumpup times V(up)
* turns, so each step moves the crossings for good, as a slip does, while the phase that the
* injection locks does not move; shift 0.125 puts the locked crossings of a divide-by-4 half an
* input period from where they sit at shift 0
* a first version took the jump from a differentiator on VDD (1 pF into 1 ohm), which made ngspice
* cut its steps so far that one lock run took minutes
* the phase reaches some 40 turns, so the default relative tolerance lets it wander
.options reltol=1e-5
.subckt pmilfd4_core VDD VSS VTUNE IBIAS RF4P RF4N RF2P RF2N O4P O4N
ro1p o1p VSS 1k
ro1n o1n VSS 1k
rbias IBIAS VSS 10k
.param f0=@f0@ slope=@slope@ pull=@pull@ ain=@ain@ amp=@amp@ ramp=@ramp_ns@
.param kinj=@kinj@ mdiv=@mdiv@ kinj2=@kinj2@ mdiv2=@mdiv2@
.param push=@push@ jumpdown=@jumpdown@ jumpup=@jumpup@ shift=@shift@
binput input VSS V = V(RF4P, RF4N) + V(RF2P, RF2N)
rinput input VSS 1meg
bsquare square VSS V = 2 * V(input) * V(input) / (ain * ain)
rsquare square power 1k
cpower power VSS 0.5p
bfree free VSS V = f0 + slope * (V(VTUNE) - 0.3) - pull * V(power) + push * (V(VDD, VSS) - 1.8)
rfree free VSS 1meg
bdown VSS down I = (V(VDD, VSS) < 1.75 ? 1 : 0) * (1 - V(down)) * 1e-2
cdown down VSS 1p
rdown down VSS 1e12
bup VSS up I = (V(down) > 0.5 ? 1 : 0) * (V(VDD, VSS) > 1.75 ? 1 : 0) * (1 - V(up)) * 1e-2
cup up VSS 1p
rup up VSS 1e12
* the phase is held at 0 in the operating point, where the free-running term would run it away
bphase VSS phase I = (time > 0 ? 1 : 0) * (V(free) * 1e9 + V(input) * (kinj * cos(2 * pi * mdiv * V(phase)) + kinj2 * cos(2 * pi * mdiv2 * V(phase))) + (kinj * kinj + kinj2 * kinj2) * V(input) * V(input) / (8e9 * V(free)))
cphase phase VSS 1
rphase phase VSS 1e12
benv envelope VSS V = amp * min(1, time / (ramp * 1e-9))
renv envelope VSS 1meg
bp O4P VSS V = 1.5 + V(envelope) * sin(2 * pi * (V(phase) + shift + jumpdown * V(down) + jumpup * V(up)))
bn O4N VSS V = 1.5 - V(envelope) * sin(2 * pi * (V(phase) + shift + jumpdown * V(down) + jumpup * V(up)))
icore VDD VSS 0.5m
.ends pmilfd4_core
