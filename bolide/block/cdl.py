"""Structural Verilog (the flow's final netlist) -> CDL for the kit LVS.

The top subcircuit is the Verilog module: one X call per cell instance, pins in the order
of the cell's .SUBCKT line, VDD/VSS added to every cell (the flow connects them
globally). The cells' subcircuits are copied in from their own CDL: bolide cells from the
hand-written schematics/*.cdl, kit cells from the kit's sg13g2_stdcell.cdl. Cells with no
devices (fill) are dropped: there is nothing in their layout to compare.
"""
from __future__ import annotations

import re
from pathlib import Path

from bolide.errors import BolideError

SUPPLIES = ("VDD", "VSS")


def _ident(tok: str) -> str:
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    return tok.strip()


def parse_verilog(text: str) -> dict:
    """One flat module: {'name', 'ports': [..], 'instances': [(cell, inst, {pin: net})], 'assigns': [(a, b)]}."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    mods = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(mods) != 1:
        raise BolideError(f"expected one flat module in the netlist, found {len(mods)}")
    name, ports, body = mods[0]
    out = {"name": _ident(name), "ports": [_ident(p) for p in ports.split(",") if p.strip()],
           "instances": [], "assigns": []}
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        m = re.match(r"(input|output|inout|wire)\b(.*)", s)
        if m:
            if "[" in m.group(2).split()[0] if m.group(2).split() else False:
                raise BolideError(f"bus declarations are not supported: {s[:60]}")
            continue
        m = re.match(r"assign\s+(\S+)\s*=\s*(\S+)$", s)
        if m:
            out["assigns"].append((_ident(m.group(1)), _ident(m.group(2))))
            continue
        m = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", s)
        if not m:
            raise BolideError(f"cannot read netlist statement: {s[:60]}")
        conns = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", m.group(3)):
            conns[pin] = _ident(net) if net else None
        out["instances"].append((_ident(m.group(1)), _ident(m.group(2)), conns))
    return out


def subckts(cdl_text: str) -> dict[str, tuple[list[str], str]]:
    """{name: (pins, full text of .SUBCKT ... .ENDS)} from a CDL file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", cdl_text)
    out = {}
    for m in re.finditer(r"^\.SUBCKT\s+(\S+)([^\n]*)\n(.*?)^\.ENDS[^\n]*", text, re.S | re.M | re.I):
        pins = [p for p in m.group(2).split() if "=" not in p]
        out[m.group(1)] = (pins, m.group(0))
    return out


def _has_devices(sub_text: str) -> bool:
    return any(line[:1].upper() in "MDRCXQ" and not line.upper().startswith((".SUBCKT", "*"))
               for line in sub_text.splitlines()[1:-1] if line.strip())


def to_cdl(netlist: Path, cell_cdls: list[Path], out: Path) -> Path:
    if not netlist.is_file():
        raise BolideError(f"netlist not found: {netlist}")
    v = parse_verilog(netlist.read_text())
    lib: dict[str, tuple[list[str], str]] = {}
    for f in cell_cdls:
        if not f.is_file():
            raise BolideError(f"CDL not found: {f}")
        lib.update(subckts(f.read_text()))
    # assigns join two names into one net: the port name wins
    alias: dict[str, str] = {}

    def root(n):
        while n in alias:
            n = alias[n]
        return n

    for a, b in v["assigns"]:
        ra, rb = root(a), root(b)
        if ra != rb:
            if rb in v["ports"]:
                ra, rb = rb, ra
            alias[rb] = ra
    lines = [f"* {v['name']}: converted from {netlist.name} by bolide.block.cdl", ""]
    used, calls, nc = [], [], 0
    for cell, inst, conns in v["instances"]:
        if cell not in lib:
            raise BolideError(f"no CDL subcircuit for cell {cell} (instance {inst})")
        pins, text = lib[cell]
        if not _has_devices(text):
            continue
        unknown = set(conns) - set(pins)
        if unknown:
            raise BolideError(f"{inst} ({cell}): pins {sorted(unknown)} not in its CDL")
        nets = []
        for p in pins:
            if p in SUPPLIES:
                nets.append(p)
            elif conns.get(p):
                nets.append(root(conns[p]))
            else:
                nc += 1
                nets.append(f"nc_{nc}")     # unconnected output: a net of its own
        if cell not in used:
            used.append(cell)
        calls.append(f"X{inst.replace('/', '_')} {' '.join(nets)} {cell}")
    for cell in used:
        lines += [lib[cell][1], ""]
    ports = [root(p) for p in v["ports"]]
    lines.append(f".SUBCKT {v['name']} {' '.join(ports + list(SUPPLIES))}")
    lines += calls
    lines += [".ENDS", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
