# targets and design choices of the divider core; gilds size derives every
# size from them and writes designs/pmilfd4.sized.tcl
# lengths and finger widths in um, capacitances in fF, currents in uA
#
# pair gm_id 17.6 (18.3 before): each pair finger adds its gate, gate-drain
# and drain junction to the node that sets the stage current, so the width
# that the sizing asks for grows with the width it has; at 18.3 that loop
# no longer settled once the drain junctions were counted whole (10 fingers
# and growing), and 17.6 lies in the middle of the gm/ID span that gives
# six fingers (17.42 to 17.82, doc/sizing.md)
# load wf 2.0 (2.5 before): the one load finger at the width that the
# sizing asks for (2.1 um at 17.6); the narrower finger brings the slow end
# of VTUNE lower at the same headroom of the loads than a wider one with a
# longer fixed share
# margin_low_pct 22 (18 before): with 18 the sizing took a 0.5 um fixed
# share, and the extracted core's slow end came to 0.898 GHz at ss_cold,
# 10.2 % under 1.0 GHz; 22 takes the 0.55 um share
# fixed lengths: 0.55 added between the 0.5 that the slow-end margin rules
# out and the 0.6 that leaves the loads 1.04 times above the stage current
# at ff_hot

set design {
    targets {fout_ghz 1.0 swing_v 0.34 wiring_ff 12 margin_low_pct 22 margin_high_pct 45}

    pair    {l 0.15 wf 2.0 gm_id 17.6}
    load    {l 0.15 wf 2.0 headroom 1.33}
    replica {l 0.15 wf 1.0 nf 1}
    dummy   {l 0.15 wf 1.0 nf 1}

    tail    {l 0.15 wf 2.0 gm_id 10}
    inject  {l 0.5 wf 2.0}
    bias    {l 0.5 wf 2.0 nf 2}

    fixed   {wf 2.0 nf 2 lengths {0.5 0.55 0.6 0.65 0.7 0.75 0.8} headroom 1.05}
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
