"""Synthesize the sequencer with Yosys and write it as a SPICE subcircuit of sky130_fd_sc_hd cells.

Usage: python3 flow/sequencer_spice.py OUTPUT.spice
"""

import json
import os
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TOP = "sequencer"
PORTS = (["CLK", "EN", "RSTN", "HI", "LO", "SAMPLE", "FIRST", "CONV", "DONE", "READY"]
         + [f"CODE{index}" for index in range(9, -1, -1)])
SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}


class NetlistError(ValueError):
    pass


def subckt_ports(text):
    """Port names of every .subckt in a SPICE library, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError("the cell library holds no .subckt")
    return ports


def port_nodes(module):
    """Node name of each bit that a module port carries (a bus bit is named like CODE9)."""
    nodes = {}
    for name, port in module.get("ports", {}).items():
        if port.get("upto"):
            raise NetlistError(f"port {name} is declared in ascending order")
        bits = port.get("bits", [])
        offset = port.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to the constant {bit!r}")
            node = name if len(bits) == 1 else f"{name}{offset + index}"
            if bit in nodes:
                raise NetlistError(f"ports {nodes[bit]} and {node} share one net")
            nodes[bit] = node
    return nodes


def subcircuit(netlist, library, top=TOP, ports=PORTS):
    """SPICE text of `top` from a Yosys JSON netlist, on the cells of `library` (name to port list)."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]
    nodes = port_nodes(module)
    if sorted(nodes.values()) != sorted(ports):
        raise NetlistError(f"the ports of {top} are {sorted(nodes.values())}, expected {sorted(ports)}")

    lines = [f".subckt {top} {' '.join(ports)} VDDD VSSD"]
    unconnected = 0
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"{top} has no cells")
    for number, name in enumerate(sorted(cells), 1):
        cell = cells[name]
        kind = cell.get("type")
        if kind not in library:
            raise NetlistError(f"cell {name} is a {kind}, which the library lacks")
        connections = cell.get("connections", {})
        directions = dict(cell.get("port_directions", {}))
        for pin, port in modules.get(kind, {}).get("ports", {}).items():
            directions.setdefault(pin, port.get("direction"))
        extra = set(connections) - set(library[kind])
        if extra:
            raise NetlistError(f"cell {name} connects {sorted(extra)}, which {kind} lacks")
        terminals = []
        for pin in library[kind]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of cell {name} carries {len(bits)} bits")
                if not isinstance(bits[0], int):
                    raise NetlistError(f"pin {pin} of cell {name} is tied to the constant {bits[0]!r}")
                terminals.append(nodes.get(bits[0], f"n{bits[0]}"))
            elif directions.get(pin) == "output":
                unconnected += 1
                terminals.append(f"nc{unconnected}")
            else:
                raise NetlistError(f"pin {pin} of cell {name} is not connected")
        lines.append(f"X{number} {' '.join(terminals)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(output):
    folder = os.path.dirname(os.path.abspath(output))
    json_path = os.path.splitext(os.path.abspath(output))[0] + ".json"
    os.makedirs(folder, exist_ok=True)
    subprocess.run(["yosys", "-q", "-l", os.path.join(folder, "yosys.log"),
                    "-c", os.path.join(FLOW_DIR, "synth_cells.tcl")],
                   env=dict(os.environ, SYNTH_JSON=json_path), check=True)

    with open(json_path) as handle:
        netlist = json.load(handle)
    with open(os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)) as handle:
        library = subckt_ports(handle.read())
    text = subcircuit(netlist, library)
    with open(output, "w") as handle:
        handle.write("* Written by flow/sequencer_spice.py from rtl/sequencer.sv; the cells are the kit's\n")
        handle.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip())
    try:
        main(sys.argv[1])
    except NetlistError as error:
        raise SystemExit(f"sequencer_spice: {error}")
