* stand-in for cml2cmos whose outputs are pulse trains at the bench's input frequency, written for the
* shifter bench tests; @name@ fields are filled by the test. The bench's amp and cm pick one of four
* corners, 1 to 4 in the bench's order (amp below amp_mid and cm below cm_mid first, cm changing
* faster), and each corner has its own pulse width in ps for OUT (outp1 to outp4) and OUTB (outn1 to
* outn4) and its own VDDO current in mA. Both edges take edge ps, so an output is above VDDO/2 for
* its width plus one edge. An output swings from 0 to vdd, or to 0.45 vdd at its dead corner (deadp,
* deadn, 0 for none), runs at rate times the input frequency and stops after count pulses, 0 being
* no end
.subckt cml2cmos VDDO VSS INP INN OUT OUTB
.param corner={(amp > @amp_mid@ ? 2 : 0) + (cm > @cm_mid@ ? 1 : 0) + 1}
.param pick1={corner == 1 ? 1 : 0} pick2={corner == 2 ? 1 : 0} pick3={corner == 3 ? 1 : 0} pick4={corner == 4 ? 1 : 0}
.param widthp={(pick1 * @outp1@ + pick2 * @outp2@ + pick3 * @outp3@ + pick4 * @outp4@) * 1e-12}
.param widthn={(pick1 * @outn1@ + pick2 * @outn2@ + pick3 * @outn3@ + pick4 * @outn4@) * 1e-12}
.param current={(pick1 * @ma1@ + pick2 * @ma2@ + pick3 * @ma3@ + pick4 * @ma4@) * 1e-3}
.param levelp={corner == @deadp@ ? 0.45 : 1} leveln={corner == @deadn@ ? 0.45 : 1}
.param edge={@edge@ * 1e-12} periodp={1 / (fin * @ratep@)} periodn={1 / (fin * @raten@)}
rinp INP VSS 1meg
rinn INN VSS 1meg
vout OUT VSS pulse(0 {levelp * vdd} 300p {edge} {edge} {widthp} {periodp} @countp@)
voutb OUTB VSS pulse(0 {leveln * vdd} {300e-12 + periodn / 2} {edge} {edge} {widthn} {periodn} @countn@)
isupply VDDO VSS {current}
.ends cml2cmos
