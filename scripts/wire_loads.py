#!/usr/bin/env python3
"""Estimated wire loads of the schematic blocks and of the nets between them."""
import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PER_TERMINAL_FF = 1.3
ROUTE_FF = 10.0
RAILS = {"VDD", "VSS", "VDD_CORE", "0"}
HEADER = "* estimated wire loads, 1.3 fF per device terminal"
ROUTE_HEADER = "* estimated routes between blocks, 10 fF a net"
# Terminals that carry wiring, by device kind: MOS drain, gate and source, a resistor's two ends
KIT_TERMINALS = {"sg13_hv_nmos": 3, "sg13_hv_pmos": 3, "sg13_lv_nmos": 3, "sg13_lv_pmos": 3,
                 "rhigh": 2, "rppd": 2, "rsil": 2, "cap_cmim": 2}


class WireLoadError(Exception):
    pass


def instance_nets(line):
    """Nets of one instance line that carry wiring, and the device or block name."""
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise WireLoadError(f"cannot read instance: {line}")
    model = names[-1]
    nets = names[:-1]
    if model in KIT_TERMINALS:
        return nets[:KIT_TERMINALS[model]], model
    return nets, model


def read_subckt(text):
    """Name, ports and body lines of the one subcircuit in a block file."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise WireLoadError("expected exactly one .subckt ... .ends")
    words = lines[starts[0]].split()
    if len(words) < 2:
        raise WireLoadError("a .subckt line without a name")
    return words[1], words[2:], lines, starts[0], ends[0]


def terminal_counts(body):
    """Device terminals on each net, in order of first appearance, rails left out."""
    counts = {}
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            continue
        if stripped.lower().startswith("cw_"):
            continue
        kind = stripped[0].upper()
        if kind == "X":
            nets, _ = instance_nets(stripped)
        elif kind in "RCLVIDB":
            nets = stripped.split()[1:3]
        elif kind == "M":
            nets = stripped.split()[1:4]
        else:
            raise WireLoadError(f"cannot read element: {stripped}")
        for net in nets:
            if net not in RAILS:
                counts[net] = counts.get(net, 0) + 1
    return counts


def block_section(counts):
    lines = [HEADER]
    for net, count in counts.items():
        lines.append(f"cw_{net} {net} VSS {PER_TERMINAL_FF * count:.1f}f")
    return lines


def top_routes(body):
    """Nets that join two or more block instances, in order of first appearance."""
    blocks = {}
    for line in body:
        stripped = line.strip()
        if not stripped.upper().startswith("X"):
            continue
        nets, _ = instance_nets(stripped)
        for net in dict.fromkeys(nets):
            if net not in RAILS:
                blocks[net] = blocks.get(net, 0) + 1
    return [net for net, count in blocks.items() if count >= 2]


def route_section(nets):
    return [ROUTE_HEADER] + [f"cw_{net} {net} VSS {ROUTE_FF:.1f}f" for net in nets]


def strip_section(body):
    """Body without an existing estimate section and its capacitors."""
    kept = [line for line in body
            if line.strip() not in (HEADER, ROUTE_HEADER) and not line.strip().lower().startswith("cw_")]
    while kept and not kept[-1].strip():
        kept.pop()
    return kept


def expected_text(text, drawn, top):
    name, _, lines, start, end = read_subckt(text)
    body = strip_section(lines[start + 1:end])
    if top:
        section = route_section(top_routes(body))
    elif name in drawn:
        section = []
    else:
        section = block_section(terminal_counts(body))
    new_body = body + ([""] + section if section else [])
    return "\n".join(lines[:start + 1] + new_body + lines[end:]) + "\n"


def drawn_cells(config):
    data = tomllib.loads(config.read_text())
    return {cell["name"] for cell in data.get("cell", []) if "layout" in cell}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="rewrite the sections in place")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "busro.toml"))
    parser.add_argument("files", nargs="*")
    args = parser.parse_args(argv)

    drawn = drawn_cells(pathlib.Path(args.config))
    files = [pathlib.Path(f) for f in args.files] or sorted((ROOT / "circuits").glob("*.sp"))
    stale = []
    for path in files:
        text = path.read_text()
        expected = expected_text(text, drawn, top=path.stem == "busro")
        if expected == text:
            print(f"wire_loads: {path.name} matches the rule")
        elif args.write:
            path.write_text(expected)
            print(f"wire_loads: {path.name} rewritten")
        else:
            print(f"wire_loads: {path.name} differs from the rule")
            stale.append(path.name)
    if stale:
        print(f"wire_loads: run scripts/wire_loads.py --write for {' '.join(stale)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WireLoadError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        sys.exit(2)
