# deliberately faulty copy of designs/pmilfd4.tcl for the design reader tests: the pair has no gm_id
# targets and design choices of the divider core; gilds size derives every
# size from them and writes designs/pmilfd4.sized.tcl
# lengths and finger widths in um, capacitances in fF, currents in uA

set design {
    targets {fout_ghz 1.0 swing_v 0.34 wiring_ff 12 margin_low_pct 18 margin_high_pct 45}

    pair    {l 0.15 wf 2.0}
    load    {l 0.15 wf 2.5 headroom 1.33}
    replica {l 0.15 wf 1.0 nf 1}
    dummy   {l 0.15 wf 1.0 nf 1}

    tail    {l 0.15 wf 2.0 gm_id 10}
    inject  {l 0.5 wf 2.0}
    bias    {l 0.5 wf 2.0 nf 2}

    fixed   {wf 2.0 nf 2 lengths {0.5 0.6 0.65 0.7 0.75 0.8} headroom 1.05}
    tune    {l 0.5 wf 2.0 nf 2}
    degen   {}

    mirror  {l 0.5 wf 2.0 nf 2}
    pdiode  {l 0.5 wf 2.0 nf 1}
    psource {l 0.5 wf 2.0 nf 1}
    gbias   {l 1.5 wf 1.0 nf 1}

    rgate   {corner_mhz 27}
    ctail   {ratio 15}
    crf2    {ratio 10}
    crf4    {ratio 2.5}
    cload   {ratio 5}

    shifter {amp_min 0.15 amp_max 0.85 cm_min 1.3 cm_max 1.7 wiring_ff 5 gain 2.3 second 2}
    lvtn    {l 0.15 wf 0.42}
    lvtp    {l 0.35 widths {0.9 1.0 1.1 1.2 1.3}}
    invn    {l 0.15 wf 0.42}
    invp    {l 0.15 widths {0.9 1.0 1.1 1.2 1.3}}
    couple  {ratio 5}
    feedback {l 5}

    amplifier {current_ua 100 pair_gm_id 12 load_gm_id 8}
    ampn    {l 0.15 wf 1.0}
    ampp    {l 0.15 wf 1.0}
}
