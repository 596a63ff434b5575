"""Types out spice/wk_ladder.spice: python3 spice/wk_ladder.py > spice/wk_ladder.spice"""
import math
import sys

CURRENT = 40e-6
SHEET = 260.0
CONTACT = 35.0
WIDTH = 20.0

# codes 0 to 15 cover 9% to 67% of the step with midscale at 40%, wide enough that the rppd spread
# still leaves 1111 above 60% at fast, and a tap sits at the square root of its share
shares = [0.09 + code * 0.03875 for code in range(16)]
resistance = [20e-3 * math.sqrt(share) / CURRENT for share in shares]
segments = [resistance[0]] + [resistance[k] - resistance[k - 1] for k in range(1, 16)]


def length_um(ohms):
    return (ohms - 2 * CONTACT / WIDTH) / (SHEET / (WIDTH + 0.006))


lines = [
    "* typed out by spice/wk_ladder.py",
    ".subckt wk_ladder VDDA VSS VG TP TN VBP VBN PON PONB TRIM3 TRIM2 TRIM1 TRIM0 TRIM3B TRIM2B TRIM1B TRIM0B",
    "",
    "* string current, four units a side",
    "XSP SP PONB VDDA VDDA sg13_hv_pmos w=40u l=0.45u $ 1 um a ua",
]
lines += [f"XP{unit} U15 VBP SP VDDA sg13_hv_pmos w=10u l=2u" for unit in range(1, 5)]
lines += [
    "* The string hangs on VG, whose only return is its 0.3 uA element, so the push must",
    "* equal the pull. The pull sinks run at a higher drain voltage than the VBN reference,",
    "* and this sliver makes up their extra 1.1 uA at typical.",
    "XP5 U15 VBP SP VDDA sg13_hv_pmos w=1.1u l=2u",
]
lines += ["XSN SN PON VSS VSS sg13_hv_nmos w=10u l=0.45u $ a few mv at 40 ua"]
lines += [f"XN{unit} L15 VBN SN VSS sg13_hv_nmos w=4u l=2u" for unit in range(1, 5)]
lines += [
    "",
    "* Each tap sits at the square root of its share of the step above or below VG,",
    "* from 9% at code 0 in steps of 3.875%.",
]
for side, name in (("U", "upper"), ("L", "lower")):
    lines.append(f"* {name} string")
    previous = "VG"
    for code in range(16):
        note = f" $ {segments[code]:.0f} ohm" if code < 2 else ""
        lines.append(f"XR{side}{code} {previous} {side}{code} VSS rppd w=20u l={length_um(segments[code]):.2f}u{note}")
        previous = f"{side}{code}"
    lines.append("")

for tree, (tap, output) in (("P", ("U", "TP")), ("N", ("L", "TN"))):
    lines.append(f"* {output} tree" + (", wide switches keep the four in series near 250 ohm" if tree == "P" else ""))
    for level, (source, target, count) in enumerate(((tap, "A", 8), ("A", "B", 4), ("B", "C", 2), ("C", None, 1))):
        for j in range(count):
            for half in (0, 1):
                node_in = f"{source}{2 * j + half}" if level == 0 else f"{tree}{source}{2 * j + half}"
                node_out = output if target is None else f"{tree}{target}{j}"
                gate = f"TRIM{level}" + ("B" if half else "")
                lines.append(f"XS{tree}{level}{2 * j + half} {node_in} {gate} {node_out} VDDA sg13_hv_pmos w=120u l=0.45u ng=3")
    lines.append("")

nets = ["SP", "SN"] + [f"U{k}" for k in range(16)] + [f"L{k}" for k in range(16)]
for tree in "PN":
    nets += [f"{tree}A{j}" for j in range(8)] + [f"{tree}B{j}" for j in range(4)] + [f"{tree}C{j}" for j in range(2)]
lines += [f"Cw_{net.lower()} {net} VSS 2f" for net in nets]
lines += ["Cw_tp TP VSS 5f", "Cw_tn TN VSS 5f", ".ends wk_ladder"]
sys.stdout.write("\n".join(lines) + "\n")
