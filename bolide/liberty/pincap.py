"""Capacitance of input pins that no delay bench switches (dmp23_1's MC): one DUT, the
pin rises and falls once with the fastest table slew, C = |charge from its source| / VDD.
The other inputs sit at 0 (RESET_B at 1)."""
from __future__ import annotations

from pathlib import Path

from bolide.liberty.bench import Copy, deck_text, prepared_netlist, run_deck
from bolide.liberty.char import lib_corner
from bolide.liberty.specs import spec

T_EDGE, WINDOW = 5e-9, 10e-9


def missing_caps(d: dict, netlist: Path, workdir: Path) -> dict[str, float]:
    sp = spec(d["cell"])
    pins = [p for p in sp.inputs if f"{p}>rise" not in d["caps"] or f"{p}>fall" not in d["caps"]]
    if not pins:
        return {}
    corner = lib_corner(d["corner"])
    slew = d["axes"]["delay_1"][0] * 1e-9
    wd = Path(workdir) / f"{sp.name}_{corner.name}"
    wd.mkdir(parents=True, exist_ok=True)
    net = prepared_netlist(Path(netlist), wd)
    out = {}
    for p in pins:
        init = {q: (1 if q == "RESET_B" else 0) for q in sp.inputs}
        cp = Copy(init, [(T_EDGE, p, 1, slew), (T_EDGE + WINDOW, p, 0, slew)],
                  {o: d["axes"]["delay_2"][0] * 1e-12 for o in sp.outputs})
        meas = [f".meas tran m_r INTEG i(v{p.lower()}_0) FROM={T_EDGE - 1e-9:.6e} TO={T_EDGE + WINDOW - 1e-9:.6e}",
                f".meas tran m_f INTEG i(v{p.lower()}_0) FROM={T_EDGE + WINDOW - 1e-9:.6e} TO={T_EDGE + 2 * WINDOW:.6e}"]
        r = run_deck(deck_text(sp.name, net, corner, [cp], meas, T_EDGE + 2 * WINDOW), wd, f"pincap_{p}")
        out[f"{p}>rise"] = abs(r["m_r"]) / corner.vdd
        out[f"{p}>fall"] = abs(r["m_f"]) / corner.vdd
    return out
