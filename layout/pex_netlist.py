#!/usr/bin/env python3
"""Simulation netlist of the extracted core"""

import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# Nets that carry no RF: supplies, control pins, the bias block, the tail
# sink gates and the bank feeds. A coupling between two of them, or to vcc,
# acts as a capacitance to ground at RF. The band lines are left out,
# because they reach the switch gates through nothing but wire.
DC_NETS = re.compile(r"^(vcc|gnd|en|qe_en|iptat|gate[12]_[iq]|xbias_\w+|xch[iq]_xbank_band[0-2]_b)$")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def split_netlist(lines):
    """Sort the lines into devices, capacitors and the rest, in order."""
    header = next(line for line in lines if line.startswith(".subckt"))
    ports = header.split()[2:]
    devices, caps, holds = [], {}, set()
    for line in lines:
        fields = line.split()
        if not fields or line.startswith(("*", ".subckt", ".ends")):
            continue
        if fields[0].upper().startswith("C") and len(fields) == 4:
            pair = tuple(sorted(fields[1:3]))
            caps[pair] = caps.get(pair, 0.0) + number(fields[3])
        elif fields[0].startswith("Rfloat"):
            holds.add(fields[1])
        elif fields[0][0] in "XR":
            devices.append(fields)
        else:
            raise ValueError(f"unexpected line: {line}")
    return header, ports, devices, caps, holds


def merge_fingers(devices):
    """Join the parallel fingers of each MOS into one device with ng fingers."""
    merged = {}
    order = []
    for fields in devices:
        if len(fields) < 6 or fields[5] not in MOS:
            order.append(fields)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        values = dict(field.split("=", 1) for field in fields[6:])
        if set(values) - set(SUMMED) - {"l", "pre_layout", "ng", "m"} or values.get("m", "1") != "1":
            raise ValueError(f"unexpected parameters: {' '.join(fields)}")

        # name the terminals in a fixed order so that flipped fingers join
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")

        key = (model, drain, gate, source, bulk, values["l"], values.get("pre_layout", "1"))
        if key not in merged:
            merged[key] = {"name": fields[0], "ng": 0, **{name: 0.0 for name in SUMMED}}
            order.append(key)
        group = merged[key]
        group["ng"] += int(values.get("ng", "1"))
        for name in SUMMED:
            group[name] += number(values.get(name, "0"))

    lines = []
    for item in order:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, length, pre_layout = item
            group = merged[item]
            lines.append(
                f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                f"w={group['w']:.6g} l={length} ng={group['ng']} "
                f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} "
                f"pre_layout={pre_layout}")
        else:
            lines.append(" ".join(item))
    fingers = sum(group["ng"] for group in merged.values())
    return lines, fingers, len(merged)


def fold_floating(caps, keep):
    """Eliminate the nets that carry only capacitors (exact for a capacitor network)."""
    nets = {net for pair in caps for net in pair}
    floating = sorted(nets - keep)
    for net in floating:
        links = {(a if b == net else b): value for (a, b), value in caps.items() if net in (a, b)}
        for pair in [pair for pair in caps if net in pair]:
            del caps[pair]
        total = sum(links.values())
        others = sorted(links)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                pair = tuple(sorted((first, second)))
                caps[pair] = caps.get(pair, 0.0) + links[first] * links[second] / total
    return floating


def ground_dc_couplings(caps):
    """Move the couplings between DC nets, and those to vcc, to ground on both sides."""
    moved = 0
    for pair in [pair for pair in caps if "gnd" not in pair]:
        if "vcc" in pair or (DC_NETS.match(pair[0]) and DC_NETS.match(pair[1])):
            value = caps.pop(pair)
            for net in pair:
                key = tuple(sorted((net, "gnd")))
                caps[key] = caps.get(key, 0.0) + value
            moved += 1
    return moved


def main(source, target, ground_dc):
    header, ports, devices, caps, holds = split_netlist(read_lines(source))
    total = sum(caps.values())

    # join the fingers
    device_lines, fingers, merged = merge_fingers(devices)
    print(f"pex_netlist: {fingers} MOS fingers merged into {merged} devices")

    # fold the floating nets
    keep = set(ports) | {field for fields in devices for field in fields[1:] if "=" not in field}
    floating = fold_floating(caps, keep)
    if holds - set(floating):
        raise ValueError(f"held nets that are not floating: {sorted(holds - set(floating))}")
    print(f"pex_netlist: {len(floating)} floating nets folded into their neighbours' capacitance")

    # ground the DC couplings
    if ground_dc:
        moved = ground_dc_couplings(caps)
        print(f"pex_netlist: {moved} couplings between DC nets or to vcc moved to ground")
    print(f"pex_netlist: {len(caps)} capacitors, {sum(caps.values()) * 1e15:.0f} fF of Magic's {total * 1e15:.0f} fF")

    # write the netlist
    with open(target, "w") as output:
        output.write(f"* {header.split()[1]}, written by layout/pex_netlist.py from {source}\n")
        output.write(header + "\n")
        for line in device_lines:
            output.write(line + "\n")
        for index, ((first, second), value) in enumerate(sorted(caps.items())):
            output.write(f"Cw{index} {first} {second} {value:.6g}\n")
        output.write(".ends\n")
    print(f"pex_netlist: wrote {target}")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--ground-dc"]
    if len(arguments) != 2:
        sys.exit("usage: pex_netlist.py [--ground-dc] EXTRACTED.spice NETLIST.spice")
    main(arguments[0], arguments[1], "--ground-dc" in sys.argv[1:])
