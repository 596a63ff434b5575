"""Devices of a hand-written subcircuit, flattened, for the layout scripts."""

from dataclasses import dataclass, field

MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
PASSIVES = {"cap_cmim", "rppd", "rhigh"}


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    def terminals(self, kind, body):
        """Drain, gate and source of a MOS device placed in a group of the given kind tied to body."""
        if MOS.get(self.model) != kind:
            raise RuntimeError(f"{self.name} is {self.model}, placed in a {kind} group")
        drain, gate, source, bulk = self.nets
        if bulk != body:
            raise RuntimeError(f"{self.name} has its body on {bulk}, placed in a group tied to {body}")
        return drain, gate, source

    def size(self, key):
        value = self.params[key].lower()
        return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def logical_lines(path):
    lines = []
    with open(path) as source:
        for raw in source:
            text = raw.split("$", 1)[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text.strip())
    return lines


def read(paths):
    """Subcircuit name to (ports, instance lines) over every file."""
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(words)
    return subcircuits


def flatten(paths, top):
    """Every device under top, named by its instance path (XREF.XP3); inner nets become XREF_din."""
    subcircuits = read(paths)
    ports, _ = subcircuits[top]
    devices = []

    def walk(name, prefix, connections):
        _, lines = subcircuits[name]
        for words in lines:
            # estimated wire loads, which the drawn wiring replaces
            if words[0].startswith("Cw_"):
                continue
            if not words[0].upper().startswith("X"):
                raise ValueError(f"{name}: {words[0]} is not an instance of the kit or of a subcircuit")
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model, nodes = positional[-1], positional[:-1]
            nets = [connections.get(node, f"{prefix}_{node}" if prefix else node) for node in nodes]
            path = f"{prefix}.{words[0]}" if prefix else words[0]
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nets):
                    raise ValueError(f"{path}: {len(nets)} nets for the {len(inner_ports)} ports of {model}")
                walk(model, path.replace(".", "_"), dict(zip(inner_ports, nets)))
            elif model in MOS or model in PASSIVES:
                if "m" in params:
                    raise ValueError(f"{path}: m= is not drawn, repeat the instance")
                devices.append(Device(path, model, nets, params))
            else:
                raise ValueError(f"{path}: unknown model {model}")

    walk(top, "", {port: port for port in ports})
    return ports, devices
