"""Types out the operating-point seeds for a deck whose top instance is PATH (empty where the ladder
sits in the deck itself): python3 benches/start.py xdut > benches/start.inc and
python3 benches/start.py > benches/ladder_start.inc"""
import sys

path = sys.argv[1] + "." if len(sys.argv) > 1 and sys.argv[1] else ""


def seed(node, value="{vdd-0.7}"):
    return f"v({path}{node})={value}"


lines = [
    "* typed out by benches/start.py",
    "* The ideal reference current into a MOS diode and the ladder's lightly tied string nodes send Newton's",
    "* first step far off at slow, so the operating point starts from these guesses. They are not constraints.",
    ".nodeset v(ibias)=1",
    ".nodeset " + " ".join([seed("xladder.sp", "{vdd}"), seed("xladder.sn", "0"), seed("vg"), seed("tp"), seed("tn")]),
]
nodes = [f"{side}{code}" for side in "ul" for code in range(16)]
nodes += [f"{tree}{level}{index}" for tree in "pn" for level, count in (("a", 8), ("b", 4), ("c", 2)) for index in range(count)]
for start in range(0, len(nodes), 8):
    lines.append(".nodeset " + " ".join(seed(f"xladder.{node}") for node in nodes[start:start + 8]))
print("\n".join(lines))
