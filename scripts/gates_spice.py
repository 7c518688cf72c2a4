#!/usr/bin/env python3
"""Gate-level logic bank for the wake bench."""

import argparse
import pathlib
import re
import sys

BANK_PORTS = ("CLK EN CMP1 CMP2 CMP3 CMPO VDD VSS SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 "
              "SW9 SW10 SW11 VHIIN VHIOUT PRE SEL1 SEL23 SEL12 SEL107 DER R0 R1").split()

# Bank nodes for the logic's ports
PORT_NODES = {
    "clk": "CLK", "en": "EN", "pha": "PHA", "phb": "PHB",
    "cmp[1]": "CMP1", "cmp[2]": "CMP2", "cmp[3]": "CMP3", "cmpo": "CMPO",
    "vhiin": "VHIIN", "vhiout": "VHIOUT", "pre": "PRE", "sel1": "SEL1",
    "sel23": "SEL23", "sel12": "SEL12", "sel107": "SEL107", "der": "DER", "phen": "PHEN",
    "ratio[0]": "R0", "ratio[1]": "R1",
}
PORT_NODES.update({f"sw[{bit}]": f"SW{bit}" for bit in range(1, 12)})


def read_subckt_pins(path):
    pins = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def read_module(path, name):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    body = re.search(rf"\bmodule\s+{re.escape(name)}\s*\([^;]*\);(.*?)\bendmodule\b", text, re.S)
    if body is None:
        sys.exit(f"gates_spice: no module {name} in {path}")
    instances = []
    identifier = r"\\\S+|[A-Za-z_][\w$]*"
    for statement in body.group(1).split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in ("input", "output", "inout", "wire"):
            continue
        if statement.startswith(("assign", "(")) or statement.startswith(name):
            sys.exit(f"gates_spice: cannot convert '{statement[:60]}'")
        match = re.match(rf"({identifier})\s+({identifier})\s*\((.*)\)$", statement, re.S)
        if match is None:
            continue
        cell, instance, connections = match.groups()
        pins = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*((?:{identifier})(?:\s*\[\d+\])?|1'b[01])?\s*\)",
                                   connections):
            pins[pin] = re.sub(r"\s+", "", net.lstrip("\\"))
        instances.append((cell, instance.lstrip("\\"), pins))
    return instances


def read_wire_caps(path):
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    scale = {"FF": 1e-15, "PF": 1e-12}.get(unit.group(2).upper()) if unit else None
    if scale is None:
        sys.exit(f"gates_spice: no C_UNIT of FF or PF in {path}")
    scale *= float(unit.group(1))
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.M))
    caps = {}
    for key, cap in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        net = names.get(key.lstrip("*"), key) if key.startswith("*") else key
        caps[net.replace("\\", "")] = float(cap) * scale
    return caps


def node_name(net, names):
    if net in PORT_NODES:
        return PORT_NODES[net]
    if net in ("1'b0", "1'b1"):
        return "VSS" if net == "1'b0" else "VDD"
    if net not in names:
        names[net] = f"n{len(names) + 1}_" + re.sub(r"[^\w]", "_", net)
    return names[net]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=pathlib.Path, help="the flow's Verilog netlist")
    parser.add_argument("cells", type=pathlib.Path, help="the kit's standard-cell SPICE")
    parser.add_argument("bank", type=pathlib.Path, help="logic bank to write")
    parser.add_argument("--spef", type=pathlib.Path, help="the flow's extracted wires, lumped to ground")
    args = parser.parse_args()

    cell_pins = read_subckt_pins(args.cells)
    instances = read_module(args.netlist, "ratio_fsm")
    if not instances:
        sys.exit(f"gates_spice: no cells in {args.netlist}")

    # Write the logic as cells
    names = {}
    lines = [".subckt ratio_fsm_gates CLK EN PHA PHB CMP1 CMP2 CMP3 CMPO SW1 SW2 SW3 SW4 SW5",
             "+ SW6 SW7 SW8 SW9 SW10 SW11 VHIIN VHIOUT PRE SEL1 SEL23 SEL12 SEL107 DER PHEN R0 R1",
             "+ VDD VSS"]
    for cell, instance, pins in instances:
        if cell not in cell_pins:
            sys.exit(f"gates_spice: {cell} is not in {args.cells}")
        label = re.sub(r"[^\w]", "_", instance)
        nodes = []
        for pin in cell_pins[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
            elif pin in pins:
                nodes.append(node_name(pins[pin], names))
            else:
                nodes.append(f"nc_{pin}_{label}")
        lines.append(f"X{label} {' '.join(nodes)} {cell}")

    # Lump each extracted wire to ground
    wired = 0
    if args.spef:
        for net, cap in sorted(read_wire_caps(args.spef).items()):
            if net in PORT_NODES or net in names:
                wired += 1
                lines.append(f"Cwire{wired} {node_name(net, names)} VSS {cap:.4g}")
        if wired == 0:
            sys.exit(f"gates_spice: no net of {args.netlist} in {args.spef}")
    lines.append(".ends ratio_fsm_gates")

    # Put the phase generator and the logic in the bank
    bank = [
        "* Ratio logic bank on standard cells",
        f"* Generated by scripts/gates_spice.py from {args.netlist.name}"
        + (f" and {args.spef.name}." if args.spef else "."),
        "",
        *lines,
        "",
        f".subckt logic_bank {' '.join(BANK_PORTS)}",
        "Xclock CLK PHEN VDD VSS PHA PHB nonoverlap_clock",
        "Xlogic CLK EN PHA PHB CMP1 CMP2 CMP3 CMPO SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10",
        "+ SW11 VHIIN VHIOUT PRE SEL1 SEL23 SEL12 SEL107 DER PHEN R0 R1 VDD VSS ratio_fsm_gates",
        ".ends logic_bank",
    ]
    args.bank.parent.mkdir(parents=True, exist_ok=True)
    args.bank.write_text("\n".join(bank) + "\n")
    print(f"gates_spice: {len(instances)} cells and {wired} wire capacitances of ratio_fsm in {args.bank}")


if __name__ == "__main__":
    main()
