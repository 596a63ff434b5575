# Drawn blocks: tie rings that Magic did not see

The first tie rings of wk_hold were drawn from Activ, pSD, Cont and Metal1 rectangles. LVS then found every NMOS body on an untied substrate and every PMOS body on a floating well (`signoff extract signoff/wk_hold.toml wk_hold`). Magic recognises a substrate tie only under the kit's Substrate marker (40/0) and a well tie only under nBuLay (32/0), which the kit's ptap1 and ntap1 cells draw, and the rings of that try had also been given the wrong tie type for each group.

The rings are now built from ptap1 and ntap1 cells, with metal1 joining their sides, and the substrate rows inside the NMOS ring are ptap1 cells too, inset 0.4 um from the ring because their pSD would otherwise leave a notch under 0.31 um (pSD.b).
