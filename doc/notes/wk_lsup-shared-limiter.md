# wk_lsup: slow rising edge with one shared limiter

The first cut fed both cross-coupled PMOS devices from one 40 uA limiter on VBP. At typical the rising output took 3.6 ns and YB did not reach 90% of VDDA within the 5 ns half period. The side being pulled down drained the shared source node through its still-conducting PMOS, so the opposite side could only rise once the limiter had recharged that node.

Each side now has its own limiter of two VBP units (w=20u l=2u, 20 uA). The rising side starts from a source node that sits at VDDA, and its charge lifts the internal node before the limiter current takes over. The worst delay in the lsup bench is 1.8 ns at typical and 2.4 ns at slow, including ss, -40 C, VDDA 3.6 V and VDDD 1.08 V.

The limiters later moved off VBP to gates on VSS, so that the shifters work as soon as both supplies are up (design review R16). No shifter loads VBP any more.
