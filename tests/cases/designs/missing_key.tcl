# first sizes of the divider core, from the hand derivation in doc/sizing.md
# widths and lengths in um (w is the total of nf fingers), capacitor sides in um,
# resistor lengths in um

set design {
    targets {fout_ghz 1.0 swing_v 0.34 wiring_ff 12 margin_low_pct 18 margin_high_pct 45}

    pair    {w 16.0 l 0.15 nf 8}
    dummy   {w 1.0 l 0.15 nf 1}

    tail    {w 4.0 l 0.15 nf 2}
    inject  {w 16.0 l 0.5 nf 8}
    bias    {w 4.0 l 0.5 nf 2}

    fixed   {w 4.0 l 0.5 nf 2}
    tune    {w 4.0 l 0.5 nf 2}
    degen   {l 10.0}
    replica {w 1.0 l 0.15 nf 1}

    mirror  {w 4.0 l 0.5 nf 2}
    pdiode  {w 2.0 l 0.5 nf 1}
    psource {w 2.0 l 0.5 nf 1}
    gbias   {w 1.0 l 1.5 nf 1}

    rgate   {l 10.0}
    ctail   {w 6.0 l 6.0}
    crf2    {w 5.0 l 5.0}
    crf4    {w 8.0 l 8.0}
    cload   {w 8.0 l 8.0}

    shifter  {amp_min 0.15 amp_max 0.85 cm_min 1.3 cm_max 1.7 wiring_ff 5}
    couple   {w 3.5 l 3.5}
    feedback {l 5}
    inv1n    {w 0.84 l 0.15 nf 2}
    inv1p    {w 2.2 l 0.35 nf 2}
    inv2n    {w 0.84 l 0.15 nf 2}
    inv2p    {w 2.2 l 0.35 nf 2}
    inv3n    {w 1.68 l 0.15 nf 4}
    inv3p    {w 4.4 l 0.15 nf 4}
    inv4n    {w 3.36 l 0.15 nf 8}
    inv4p    {w 8.8 l 0.15 nf 8}
}
