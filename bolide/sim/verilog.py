"""Run a cell's .vec vectors on its behavioural Verilog model with iverilog/vvp.

A testbench is generated from the vectors: each row drives the inputs, waits STEP_NS,
and prints the outputs with %b; Python compares them with the expected values
('0'/'1' exact, 'z' must read z, 'x' not checked, 'p'/'n' bound on first use).
"""
from __future__ import annotations

import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from bolide.sim.vectors import PhaseBinding, VectorSet, vectors_for

STEP_NS = 10


@dataclass
class VerilogStep:
    index: int
    inputs: dict[str, str]
    expected: dict[str, str]
    got: dict[str, str]
    ok: bool


@dataclass
class VerilogResult:
    cell: str
    passed: bool
    steps: list[VerilogStep] = field(default_factory=list)
    log: str = ""
    error: str = ""

    def table(self) -> str:
        lines = [f"{self.cell} (iverilog): {'PASS' if self.passed else 'FAIL'} {self.error}"]
        for s in self.steps:
            lines.append(f"{s.index:>4} {' '.join(s.inputs.values())} | exp "
                         f"{' '.join(s.expected.values())} got {' '.join(s.got.values())}"
                         f" {'ok' if s.ok else 'FAIL'}")
        return "\n".join(lines)

    def __bool__(self) -> bool:
        return self.passed


def make_testbench(vs: VectorSet, module: str) -> str:
    lines = ["`timescale 1ns/10ps", "module bolide_tb;"]
    lines += [f"\treg {p};" for p in vs.inputs]
    lines += [f"\twire {p};" for p in vs.outputs]
    conns = ", ".join(f".{p}({p})" for p in list(vs.inputs) + list(vs.outputs))
    lines.append(f"\t{module} dut ({conns});")
    lines.append("\tinitial begin")
    fmt = " ".join(f"{p}=%b" for p in vs.outputs)
    args = ", ".join(vs.outputs)
    for s in vs.steps:
        for p in vs.inputs:
            lines.append(f"\t\t{p} = 1'b{s.inputs[p]};")
        lines.append(f"\t\t#{STEP_NS};")
        lines.append(f'\t\t$display("STEP {s.index} {fmt}", {args});')
    lines += ['\t\t$display("DONE");', "\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(lines)


def run_vectors_iverilog(cell: str, verilog_path: str | Path, vectors: VectorSet | None = None,
                         workdir: str | Path | None = None) -> VerilogResult:
    vs = vectors if vectors is not None else vectors_for(cell)
    verilog_path = Path(verilog_path).resolve()
    with tempfile.TemporaryDirectory(prefix=f"bolide_iv_{cell}_", dir=workdir) as tmp:
        tmpd = Path(tmp)
        tb = tmpd / "tb.v"
        tb.write_text(make_testbench(vs, cell))
        comp = subprocess.run(["iverilog", "-g2005", "-o", str(tmpd / "sim.vvp"), str(tb),
                               str(verilog_path)], capture_output=True, text=True)
        if comp.returncode != 0:
            return VerilogResult(cell, False, log=comp.stdout + comp.stderr,
                                 error="iverilog failed")
        run = subprocess.run(["vvp", "-n", str(tmpd / "sim.vvp")], capture_output=True,
                             text=True)
    log = run.stdout + run.stderr
    got_by_step: dict[int, dict[str, str]] = {}
    for line in run.stdout.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0] == "STEP":
            got_by_step[int(tok[1])] = dict(t.split("=", 1) for t in tok[2:])
    res = VerilogResult(cell, False, log=log)
    if "DONE" not in run.stdout:
        res.error = "simulation did not finish"
        return res
    all_ok = True
    phase = PhaseBinding()
    for s in vs.steps:
        got = {o: got_by_step.get(s.index, {}).get(o, "?").lower() for o in vs.outputs}
        exp = {o: phase.resolve(s.outputs[o], got[o]) for o in vs.outputs}
        ok = all(exp[o] == "x" or got[o] == exp[o] for o in vs.outputs)
        all_ok &= ok
        res.steps.append(VerilogStep(s.index, dict(s.inputs), dict(s.outputs), got, ok))
    res.passed = all_ok
    return res
