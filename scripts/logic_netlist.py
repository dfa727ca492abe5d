#!/usr/bin/env python3
"""The flow's synthesised control logic typed out as the kit's cells, for the pd bench."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = ["clk", "pd", "bias_ready", "comp", "track", "topsw_open", "dac_off", "dac[9:0]", "comp_en", "trim[5:0]",
         "data[9:0]", "valid", "ready"]
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def kit_pins(text):
    """{cell: [its .subckt pins in order]} of a SPICE library."""
    text = re.sub(r"\n\+", " ", text)
    return {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)}


def bits(port):
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", port)
    if not match:
        return [port]
    name, high, low = match[1], int(match[2]), int(match[3])
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def node(name):
    """A SPICE node for a Verilog net: bus[3] becomes bus_3, and an escaped name loses its backslash."""
    name = name.strip().lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"_\1", name))


def convert(verilog, pins, top="sar_ctrl", ports=PORTS):
    """The text of the SPICE netlist for the flat Verilog netlist of the module top."""
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", verilog, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(rf"\bmodule\s+{top}\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError(f"no module {top}")
    body = module[2]
    declared = {}
    for kind, width, names in re.findall(r"\b(input|output|inout)\s+(\[\d+:\d+\])?\s*([^;]+);", body):
        for name in names.split(","):
            declared[name.strip()] = (kind, width)
    wanted = {re.sub(r"\[.*", "", port): port for port in ports}
    if set(declared) != set(wanted) or any(wanted[name] != name + width for name, (_, width) in declared.items()):
        raise NetlistError(f"the ports of {top} are {sorted(declared)}, not {ports}")
    top_nodes = [bit for port in ports for bit in bits(port)]

    aliases = {}
    ports_seen = {node(bit) for bit in top_nodes}
    for left, right in re.findall(r"\bassign\s+(\S+(?:\s*\[\d+\])?)\s*=\s*(\S+(?:\s*\[\d+\])?)\s*;", body):
        if re.search(r"'[bhd]", right):
            raise NetlistError(f"a constant is assigned to {left}; tie cells are expected")
        left, right = node(left), node(right)
        if left in ports_seen and right in ports_seen:
            raise NetlistError(f"the ports {left} and {right} are joined; the netlist needs a buffer between them")
        if right in ports_seen:  # a port keeps its name
            left, right = right, left
        aliases[right] = left
    body = re.sub(r"\bassign\b[^;]*;", "", body)

    origins = {}

    def net(name):
        seen = set()
        if origins.setdefault(node(name), name.strip()) != name.strip():
            raise NetlistError(f"the nets {origins[node(name)]} and {name.strip()} would share the node {node(name)}")
        name = node(name)
        while name in aliases and name not in seen:
            seen.add(name)
            name = aliases[name]
        return name

    lines, count, spare = [], 0, 0
    statements = [s.strip() for s in body.split(";") if s.strip()]
    for statement in statements:
        first = statement.split()[0]
        if first in ("input", "output", "inout", "wire"):
            continue
        match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise NetlistError(f"not a cell instance: {statement[:80]}")
        cell, instance, connections = match[1], match[2], match[3]
        if cell not in pins:
            raise NetlistError(f"{cell} of {instance} is not in the kit's SPICE library")
        given = {}
        for pin, value in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            if re.search(r"'[bhd]", value):
                raise NetlistError(f"{instance}.{pin} is tied to a constant; tie cells are expected")
            given[pin] = value
        if unknown := set(given) - set(pins[cell]):
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(unknown)} in the kit's SPICE library")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif given.get(pin):
                nodes.append(net(given[pin]))
            else:  # an output left open, such as Q_N
                spare += 1
                nodes.append(f"open_{spare}")
        lines.append(f"X{node(instance)} {' '.join(nodes)} {cell}")
        count += 1
    if count == 0:
        raise NetlistError("the netlist has no cell instances")
    header = [f"* {top} as the kit's cells, {count} instances: written by scripts/logic_netlist.py; do not edit",
              f".subckt {top}_cells {' '.join(node(bit) for bit in top_nodes)} VDD VSS"]
    return "\n".join(header + lines + [f".ends {top}_cells", ""]), count


def synthesise(work):
    """The flow bench's synthesis step alone, into work; returns its netlist."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    with open(work / "synth.log", "w") as log:
        done = subprocess.run([str(part) for part in flow.stock_flow(work, "synth")],
                              cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise NetlistError(f"the flow's synthesis stopped; see {work / 'synth.log'}")
    return work / "results" / "ihp-sg13g2" / "sar_ctrl" / "base" / "1_2_yosys.v"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--netlist", help="a netlist to type out in place of the synthesis step's")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    verilog = Path(arguments.netlist) if arguments.netlist else synthesise(out / "orfs")
    text, count = convert(verilog.read_text(), kit_pins(KIT_SPICE.read_text()))
    out.mkdir(parents=True, exist_ok=True)
    (out / "sar_ctrl_cells.sp").write_text(text)
    print(f"logic_netlist: {count} cells from {verilog} in {out / 'sar_ctrl_cells.sp'}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as problem:
        print(f"logic_netlist: {problem}", file=sys.stderr)
        sys.exit(1)
