# Channel node capacitance

import re
import sys
from collections import defaultdict
from pathlib import Path

root = Path(__file__).resolve().parent.parent
netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/extracted/emmlox_core.spice"

# nets and their partners in the differential mode; the tails of the gm1
# (xinput) and gm2 (xregen) pairs have none
pairs = [
    ("out_p", "out_n"), ("trap_p", "trap_n"),
    ("xinput_base_p", "xinput_base_n"), ("xregen_base_p", "xregen_base_n"),
    ("xinput_tail", None), ("xregen_tail", None),
    ("xbank_sw0_p", "xbank_sw0_n"), ("xbank_sw1_p", "xbank_sw1_n"), ("xbank_sw2_p", "xbank_sw2_n"),
]
ground = "gnd"
scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    number = float(match.group(1))
    return number * scale.get(match.group(2)[:1].lower(), 1.0)


def subcircuits(path):
    blocks = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            blocks[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            blocks[name]["lines"].append(words)
    return blocks


# Read the estimated wire loads from the circuits, named as in the flat netlist.
def estimates():
    blocks = {}
    for path in sorted((root / "circuits").glob("he_*.spice")):
        blocks.update(subcircuits(path))
    loads = defaultdict(float)
    for words in blocks["he_channel"]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        child = blocks.get(words[-1])
        if child is None:
            continue
        mapping = dict(zip(child["ports"], words[1:-1]))
        for element in child["lines"]:
            if len(element) > 3 and element[3] == "cparasitic":
                node = element[1]
                flat = mapping.get(node, f"{words[0].lower()}_{node}")
                loads[flat] += value(element[4].split("=")[1])
    return loads


# The core's netlist is read through its I channel, whose nets carry
# other names there.
core_names = {
    "out_p": "outi_p", "out_n": "outi_n", "trap_p": "trapi_p", "trap_n": "trapi_n",
}


def channel_name(net, core):
    if not core:
        return net
    for channel, outer in core_names.items():
        if net == outer:
            return channel
    if net.startswith("xchi_"):
        return net[len("xchi_"):]
    return net


# sum the wiring capacitors by net pair
text = netlist.read_text()
core = re.search(r"^\.subckt\s+emmlox_core\b", text, re.M | re.I) is not None
coupling = defaultdict(float)
for line in text.splitlines():
    words = line.split()
    if len(words) >= 4 and words[0][0] in "Cc":
        a, b = (ground if net == "0" else channel_name(net, core) for net in words[1:3])
        coupling[frozenset((a, b))] += value(words[3])

print(f"node_caps: {netlist}" + (" (I channel)" if core else ""))
estimate = estimates()
header = f"{'net':16} {'to gnd':>8} {'to pair':>8} {'to other':>9} {'total':>8} {'diff':>8} {'estimate':>9}"
print(header)
print("-" * len(header))
for pair in pairs:
    for net, partner in (pair, pair[::-1]) if pair[1] else ((pair[0], None),):
        to_ground = coupling.get(frozenset((net, ground)), 0.0)
        to_pair = coupling.get(frozenset((net, partner)), 0.0) if partner else 0.0
        total = sum(c for key, c in coupling.items() if net in key and len(key) == 2)
        other = total - to_ground - to_pair
        differential = to_ground + other + 2 * to_pair
        print(f"{net:16} {to_ground * 1e15:8.2f} {to_pair * 1e15:8.2f} {other * 1e15:9.2f} "
              f"{total * 1e15:8.2f} {differential * 1e15:8.2f} {estimate.get(net, 0.0) * 1e15:9.2f}")

# largest couplings to the listed nets
listed = {net for pair in pairs for net in pair if net}
print()
print("largest couplings (fF):")
ranked = sorted(((c, sorted(key)) for key, c in coupling.items()
                 if key & listed and ground not in key and len(key) == 2), reverse=True)
for c, (a, b) in ranked[:12]:
    print(f"  {a:16} {b:16} {c * 1e15:7.2f}")
