"""Gate-level iverilog tests of the TSPC divider cells' behavioural models.

- tests/cases/div_chain.v: three tspc_div2r_1 in a ripple chain; after reset the count
  {Q2,Q1,Q0} must go 0, 7, 6, ..., 0, 7, ... (one step per rising CLK edge). The same
  netlist with RESET_B tied high (reset never applied) must FAIL that check.
- dmp23_1: distance between rising edges of Q, in CLK periods, is 2 for MC=0 and 3 for
  MC=1, including across mode changes.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "tests" / "cases" / "div_chain.v"


def _sim(tmp_path: Path, tb: str, *sources: Path) -> str:
    (tmp_path / "tb.v").write_text(tb)
    comp = subprocess.run(["iverilog", "-g2005", "-o", str(tmp_path / "sim.vvp"),
                           str(tmp_path / "tb.v"), *map(str, sources)],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim.vvp")], capture_output=True,
                         text=True)
    assert "DONE" in run.stdout, run.stdout + run.stderr
    return run.stdout


CHAIN_TB = """`timescale 1ns/10ps
module tb;
	reg CLK, RESET_B;
	wire Q0, Q1, Q2;
	div_chain dut (.CLK(CLK), .RESET_B(RESET_B), .Q0(Q0), .Q1(Q1), .Q2(Q2));
	integer i;
	initial begin
		CLK = 0; RESET_B = 0;
		#7 CLK = 1; #5 CLK = 0; #5;
		RESET_B = 1; #3;
		$display("COUNT %b%b%b", Q2, Q1, Q0);
		for (i = 0; i < 20; i = i + 1) begin
			#5 CLK = 1; #5 CLK = 0;
			$display("COUNT %b%b%b", Q2, Q1, Q0);
		end
		$display("DONE");
		$finish;
	end
endmodule
"""


def check_down_count(stdout: str) -> tuple[bool, list[str]]:
    got = re.findall(r"^COUNT (\S+)$", stdout, re.M)
    exp = [format((-k) % 8, "03b") for k in range(21)]
    return got == exp, got


def test_div_chain_counts_from_reset(tmp_path):
    ok, got = check_down_count(_sim(tmp_path, CHAIN_TB, CHAIN,
                                    ROOT / "verilog" / "tspc_div2r_1.v"))
    assert ok, got


def test_div_chain_without_reset_fails(tmp_path):
    text = CHAIN.read_text()
    noreset = re.sub(r"\.RESET_B\(RESET_B\)", ".RESET_B(1'b1)", text)
    assert noreset.count(".RESET_B(1'b1)") == 3
    net = tmp_path / "div_chain_noreset.v"
    net.write_text(noreset)
    ok, got = check_down_count(_sim(tmp_path, CHAIN_TB, net,
                                    ROOT / "verilog" / "tspc_div2r_1.v"))
    assert not ok, f"chain with RESET_B tied high passed the count check: {got}"


DMP_TB = """`timescale 1ns/10ps
module tb;
	reg CLK, MC;
	wire Q;
	dmp23_1 dut (.CLK(CLK), .MC(MC), .Q(Q));
	integer n, last;
	initial begin
		CLK = 0; MC = 0; n = 0; last = -1;
		repeat (12) begin #5 CLK = 1; #5 CLK = 0; end
		MC = 1;
		repeat (18) begin #5 CLK = 1; #5 CLK = 0; end
		#5 CLK = 1; #2 MC = 0; #3 CLK = 0;   // mode change while CLK = 1
		repeat (12) begin #5 CLK = 1; #5 CLK = 0; end
		#5 CLK = 1; #2 MC = 1; #3 CLK = 0;
		repeat (18) begin #5 CLK = 1; #5 CLK = 0; end
		$display("DONE");
		$finish;
	end
	always @(posedge CLK) n = n + 1;
	always @(posedge Q) begin
		if (last >= 0) $display("PERIOD %0d MC=%b", n - last, MC);
		last = n;
	end
endmodule
"""


def test_dmp23_counts_2_and_3(tmp_path):
    out = _sim(tmp_path, DMP_TB, ROOT / "verilog" / "dmp23_1.v")
    periods = [(int(p), mc) for p, mc in re.findall(r"^PERIOD (\d+) MC=(\d)$", out, re.M)]
    assert len(periods) > 15, out
    assert set(p for p, _ in periods) == {2, 3}, periods
    # Away from a mode change every period matches the mode (the period that straddles a
    # change may be 2 or 3); both modes occur twice.
    for (p0, m0), (p1, m1), (p2, m2) in zip(periods, periods[1:], periods[2:]):
        if m0 == m1 == m2:
            assert p1 == (3 if m1 == "1" else 2), periods
    modes = "".join(m for _, m in periods)
    assert re.fullmatch(r"0+1+0+1+", modes), modes


def test_dmp23_cdl_counts_2_and_3_tt(tmp_path):
    """ngspice on the hand CDL at tt: with the dmp23_1 vectors, Q's rising edges (per step
    sample) are 2 CLK periods apart under MC=0 and 3 under MC=1."""
    from bolide.sim.spice import run_vectors

    res = run_vectors("dmp23_1", ROOT / "schematics" / "dmp23_1.cdl", "tt", workdir=tmp_path)
    assert not res.error, res.error
    assert all(s.got["Q"] in "01" for s in res.steps[4:]), res.table()
    edges, n, prev_clk, prev_q = [], 0, "0", res.steps[3].got["Q"]
    for s in res.steps[4:]:
        if s.inputs["CLK"] == "1" and prev_clk == "0":
            n += 1
        if s.got["Q"] == "1" and prev_q == "0":
            edges.append((n, s.inputs["MC"]))
        prev_clk, prev_q = s.inputs["CLK"], s.got["Q"]
    periods = [(b - a, m1) for (a, m0), (b, m1) in zip(edges, edges[1:]) if m0 == m1]
    assert {p for p, m in periods if m == "0"} == {2}, (periods, res.table())
    assert {p for p, m in periods if m == "1"} == {3}, (periods, res.table())
