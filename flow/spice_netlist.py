#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

CONTROLS = ["pwr", "cf_vcm", "cf_sum", "track", "inj", "in_short", "atb_out", "atb_held", "swap", "chop_en",
            "track2", "sample", "ready"]

# Signal ports in the order of the RTL, then the supply and vss.
MODULES = {
    "khobridge_power_control": {
        "subcircuit": "khobridge_power_control_gates",
        "inputs": ["clk", "rst_n", "en"] + [f"seq_{name}" for name in CONTROLS],
        "outputs": ["en_sync", "seq_clk", "seq_rst_n", "switch_on_b", "live"] + CONTROLS[:-1] + ["sample2", "ready"],
        "supply": "vddd",
    },
    "khobridge_sequencer": {
        "subcircuit": "khobridge_sequencer_gates",
        "inputs": ["clk", "rst_n", "en_sync", "tmode0", "tmode1", "atb_sel", "chop", "bias_good"],
        "outputs": CONTROLS,
        "supply": "vddd_seq",
    },
}
GROUND = "vss"
SUPPLY_PINS = ("VDD", "VSS")
WIRE_BASE_FF = 1.0      # estimated routing load of a net before placement
WIRE_PIN_FF = 0.5       # and for each pin it reaches
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Port order of every .subckt in a kit SPICE file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE file {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"no .subckt line in {path}")
    return ports


def read_yosys(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the Yosys netlist {path}: {error.strerror}")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not a Yosys JSON netlist: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no 'modules' table, so it is not a Yosys JSON netlist")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}' table")
    return module, design["modules"]


def cell_outputs(modules):
    """Output pins of each cell that the netlist defines as a black box (read_liberty -lib)."""
    outputs = {}
    for name, module in modules.items():
        ports = module.get("ports") if isinstance(module, dict) else None
        if isinstance(ports, dict):
            outputs[name] = {pin for pin, port in ports.items()
                             if isinstance(port, dict) and port.get("direction") == "output"}
    return outputs


def read_spef(path):
    """Total capacitance of each net in fF, by its unescaped name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the SPEF file {path}: {error.strerror}")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in SPEF_UNITS:
        raise NetlistError(f"{path} has no *C_UNIT line in FF, PF, NF or UF")
    try:
        scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()] / 1e-15
    except ValueError:
        raise NetlistError(f"{path}: unreadable *C_UNIT {unit.group(1)!r}")
    name_map = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.M))
    loads = {}
    for name, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        if name.startswith("*"):
            if name[1:] not in name_map:
                raise NetlistError(f"{path}: *D_NET {name} is not in the name map")
            name = name_map[name[1:]]
        try:
            loads[re.sub(r"\\(.)", r"\1", name)] = float(total) * scale
        except ValueError:
            raise NetlistError(f"{path}: *D_NET {name} has the unreadable total {total!r}")
    if not loads:
        raise NetlistError(f"{path} has no *D_NET section")
    return loads


def read_def_components(path):
    """Instance name and master of every component in a DEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the DEF file {path}: {error.strerror}")
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not section:
        raise NetlistError(f"{path} has no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
    if len(components) != int(section.group(1)):
        raise NetlistError(f"{path} declares {section.group(1)} components and lists {len(components)}")
    return components


def bit_names(module):
    """Every name a bit goes by, as the flow writes it (bus bits as name[index])."""
    names = {}
    for name, net in module["netnames"].items():
        bits = net.get("bits", [])
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            position = offset + (len(bits) - 1 - index if net.get("upto") else index)
            label = name if len(bits) == 1 and offset == 0 else f"{name}[{position}]"
            names.setdefault(bit, []).append(label)
    return names


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).lower()


def port_bits(module):
    """Port bit number to SPICE port name; buses become name plus bit index (tmode0, tmode1)."""
    names = {}
    order = []
    for name, port in module["ports"].items():
        bits = port.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {name} has no bits")
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {label} is tied to the constant {bit!r}; map it to a tie cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} are one net; buffer one of them")
            names[bit] = label
            order.append(label)
    return names, order


def net_names(module, ports):
    """A SPICE node name for every bit, ports first, then public wires, then the rest."""
    names = dict(ports)
    used = set(names.values())
    ranked = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, net in ranked:
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(name) if len(bits) == 1 else f"{spice_name(name)}_{index}"
            label = f"n_{base}"
            while label in used:
                label += "_"
            names[bit] = label
            used.add(label)
    return names


def ports_of(top, supply):
    table = MODULES[top]
    return table["inputs"], table["outputs"], table["inputs"] + table["outputs"] + [supply, GROUND]


def check_supply(top, supply):
    inputs, outputs, _ = ports_of(top, supply)
    if not re.fullmatch(r"[a-z][a-z0-9_]*", supply):
        raise NetlistError(f"supply name {supply!r} is not a plain lower-case node name")
    if supply == GROUND or supply in inputs + outputs:
        raise NetlistError(f"supply name {supply!r} is already a port of {top}")


def build(module, kit_ports, top, supply, routed=False, components=None, spef=None, outputs_of=None):
    inputs, outputs, _ = ports_of(top, supply)
    supplies = {"VDD": supply, "VSS": GROUND}
    ports, order = port_bits(module)
    expected = inputs + outputs
    # The flow writes the ports in alphabetical order, and the subcircuit keeps the RTL's order.
    if (sorted(order) if routed else order) != (sorted(expected) if routed else expected):
        raise NetlistError(f"netlist ports {' '.join(order)} differ from {' '.join(expected)}")
    names = net_names(module, ports)

    lines = []
    driven = set()
    pins = {}
    for count, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell.get("type", "")
        if kind not in kit_ports:
            raise NetlistError(f"cell {instance} is a {kind!r}, which the kit SPICE file does not define")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        order_in_kit = kit_ports[kind]
        signals = [pin for pin in order_in_kit if pin not in supplies]
        # An output left open, such as that of a clock tree's dummy load, gets a node of its own.
        declared = (outputs_of or {}).get(kind, set())
        open_outputs = {pin for pin in signals if pin not in connections and pin in declared}
        missing = [pin for pin in signals if pin not in connections and pin not in open_outputs]
        extra = [pin for pin in connections if pin not in order_in_kit]
        if missing or extra:
            raise NetlistError(f"cell {instance} ({kind}) pins differ from the kit: missing {missing}, unknown {extra}")
        nodes = []
        for pin in order_in_kit:
            if pin in supplies:
                nodes.append(supplies[pin])
                continue
            if pin in open_outputs:
                nodes.append(f"n_open_{count}_{pin.lower()}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {instance} pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell {instance} pin {pin} is tied to {bit!r}; map constants to tie cells")
            if directions.get(pin) == "output":
                driven.add(bit)
            if bit not in names:
                names[bit] = f"n_bit{bit}"
            nodes.append(names[bit])
            pins[names[bit]] = pins.get(names[bit], 0) + 1
        lines.append(f"x{count} {' '.join(nodes)} {kind}")

    input_bits = {bit for bit, label in ports.items() if label in inputs}
    for bit, label in ports.items():
        if label in outputs and bit not in driven:
            raise NetlistError(f"output {label} is driven by no cell")
    for instance, cell in module["cells"].items():
        for pin, bits in cell.get("connections", {}).items():
            if cell.get("port_directions", {}).get(pin) == "input":
                for bit in bits:
                    if bit not in driven and bit not in input_bits:
                        raise NetlistError(f"cell {instance} pin {pin} reads a net that nothing drives")
    if not lines:
        raise NetlistError("the netlist has no cells")

    # FILL AND DECAP
    # Cells with supply pins only are not in the flow's Verilog; they come from its DEF.
    if components is not None:
        count = len(lines)
        logic = 0
        for instance, master in sorted(components):
            if master not in kit_ports:
                raise NetlistError(f"DEF component {instance} is a {master!r}, "
                                   "which the kit SPICE file does not define")
            if not set(kit_ports[master]) <= set(SUPPLY_PINS):
                logic += 1
                continue
            count += 1
            lines.append(f"x{count} {' '.join(supplies[pin] for pin in kit_ports[master])} {master}")
        if logic != len(module["cells"]):
            raise NetlistError(f"the DEF places {logic} logic cells and the netlist has {len(module['cells'])}")

    # WIRE LOADS
    aliases = bit_names(module) if spef is not None else {}
    bits_of = {}
    for bit, label in names.items():
        bits_of.setdefault(label, bit)
    for index, (node, count) in enumerate(sorted(pins.items()), start=1):
        if spef is None:
            load = WIRE_BASE_FF + WIRE_PIN_FF * count
        else:
            found = [spef[name] for name in aliases.get(bits_of[node], []) if name in spef]
            if not found:
                raise NetlistError(f"net {node} has no *D_NET in the SPEF file")
            load = found[0]
            if load <= 0:
                continue
        lines.append(f"xcw{index} {node} {GROUND} cparasitic c={load:.4g}f")
    return lines


def write(lines, source, output, top, supply, routed=False, def_file=None, spef_file=None):
    subcircuit = f"{top}_routed" if routed else MODULES[top]["subcircuit"]
    _, _, ports = ports_of(top, supply)
    origin = "the routed netlist of the OpenROAD flow" if routed else "flow/synth.tcl"
    loads = (f"the lumped capacitance of each net from {spef_file}" if spef_file is not None
             else "estimated wire loads")
    fill = f", fill and decap cells from {def_file}" if def_file is not None else ""
    text = [
        f"* Generated by flow/spice_netlist.py from the Yosys netlist {source} ({origin}); do not edit.",
        f"* Cells are the kit's sg13g2 standard cells, supplied from {supply}{fill}, with {loads}.",
        f".subckt {subcircuit} {' '.join(ports)}",
        *lines,
        f".ends {subcircuit}",
        "",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit with wire loads, "
                    "estimated or from the flow's SPEF.")
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("--kit-spice", required=True, help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("--top", required=True, choices=sorted(MODULES),
                        help="module to write; sets the subcircuit name, port order and supply")
    parser.add_argument("--supply", help="supply node of the cells (default: the module's own, "
                        + ", ".join(f"{name} {table['supply']}" for name, table in MODULES.items()) + ")")
    parser.add_argument("--routed", action="store_true",
                        help="the netlist is the flow's routed one: subcircuit TOP_routed, ports in any order")
    parser.add_argument("--def", dest="def_file", help="the flow's final DEF, for fill and decap cells")
    parser.add_argument("--spef", help="the flow's SPEF, for the lumped capacitance of each net")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    supply = args.supply if args.supply is not None else MODULES[args.top]["supply"]
    try:
        check_supply(args.top, supply)
        components = read_def_components(args.def_file) if args.def_file is not None else None
        spef = read_spef(args.spef) if args.spef is not None else None
        module, modules = read_yosys(args.netlist, args.top)
        lines = build(module, read_kit_ports(args.kit_spice), args.top, supply, args.routed, components, spef,
                      cell_outputs(modules))
    except NetlistError as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1
    write(lines, args.netlist, args.output, args.top, supply, args.routed, args.def_file, args.spef)
    return 0


if __name__ == "__main__":
    sys.exit(main())
