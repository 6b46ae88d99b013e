# first sizes of the divider core, from the hand derivation in doc/sizing.md
# widths and lengths in um, capacitor sides in um, resistor lengths in um

set design {
    targets {fout_ghz 1.0 swing_v 0.6 node_ff 40 stage_ma 0.15}

    pair    {w 8.0 l 0.15 nf 4}
    load    {w 4.0 l 0.15 nf 2}
    dummy   {w 1.0 l 0.15 nf 1}

    tail    {w 4.0 l 0.15 nf 2}
    inject  {w 12.0 l 0.5 nf 6}
    bias    {w 2.0 l 0.5 nf 1}

    fixed   {w 2.0 l 0.5 nf 1}
    tune    {w 2.0 l 0.5 nf 1}
    degen   {l 8.6}
    replica {w 2.0 l 0.15 nf 1}

    mirror  {w 2.0 l 0.5 nf 1}
    pdiode  {w 2.0 l 0.5 nf 1}
    psource {w 2.0 l 0.5 nf 1}
    gbias   {w 1.0 l 1.0 nf 1}

    rgate   {l 10.0}
    ctail   {w 6.0 l 6.0}
    crf2    {w 5.0 l 5.0}
    crf4    {w 8.0 l 8.0}
    cload   {w 8.0 l 8.0}
}
