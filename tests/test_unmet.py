"""The one list of unmet figures (reports/unmet.md), `make release`, and the rules on test
inputs and kit names.

- bolide.unmet.problem: a met target with a row (stale) and a missed target without a row
  both fail, on each side of the row's presence; the checks beside the measurements call it
  (test_compare, test_seu, test_leak).
- every row names a command; a row measured by a make target names one that exists.
- `make release` refuses on the committed list (it holds rows) and goes through on a list
  with no row (tests/cases/unmet_empty.md), leaving a tarball in the kit's shape.
- every file under tests/cases and tests/fixtures is tracked by git.
- the only kits named in code and tests are the ones under $PDK_ROOT (or the made-up `nokit`).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tarfile
from pathlib import Path

import pytest

from bolide import unmet
from bolide.errors import BolideError
from bolide.kit import get_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_committed_list_parses_and_every_row_names_a_command():
    rows = unmet.rows()
    assert rows, "reports/unmet.md holds no row, yet targets are missed (see its checks)"
    for r in rows.values():
        assert re.fullmatch(r"[a-z0-9_]+", r.id), r.id
        assert r.command and r.measured and r.target, r


@pytest.mark.parametrize("row_id", [r.id for r in unmet.rows().values()
                                    if re.search(r"`make [\w-]+`", r.command)])
def test_make_target_of_a_row_exists(row_id):
    target = re.search(r"`make ([\w-]+)`", unmet.rows()[row_id].command).group(1)
    p = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, f"{row_id}: make {target}: {p.stderr.strip()}"


def test_problem_on_each_side():
    one = CASES / "unmet_one.md"
    empty = CASES / "unmet_empty.md"
    assert set(unmet.rows(one)) == {"x_ratio"} and unmet.rows(empty) == {}
    # row present: a missed target agrees, a met one is stale
    assert unmet.problem("x_ratio", met=False, measured="2.01", path=one) is None
    assert "stale" in unmet.problem("x_ratio", met=True, measured="2.00", path=one)
    # row absent: a met target agrees, a missed one is unreported
    assert unmet.problem("x_ratio", met=True, measured="2.00", path=empty) is None
    assert "add a row" in unmet.problem("x_ratio", met=False, measured="2.01", path=empty)


def test_malformed_list_is_an_error(tmp_path):
    bad = tmp_path / "u.md"
    bad.write_text("| id | target | measured |\n|---|---|---|\n| a | b | c |\n")
    with pytest.raises(BolideError, match="columns"):
        unmet.rows(bad)
    bad.write_text("| id | target | measured | command |\n|---|---|---|---|\n| a | b | c | |\n")
    with pytest.raises(BolideError, match="non-empty"):
        unmet.rows(bad)
    bad.write_text("| id | target | measured | command |\n|---|---|---|---|\n"
                   "| a | b | c | d |\n| a | b | c | d |\n")
    with pytest.raises(BolideError, match="twice"):
        unmet.rows(bad)


def test_cli_prints_every_row():
    p = subprocess.run([sys.executable, "-m", "bolide.cli", "unmet"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for row_id in unmet.rows():
        assert f"- {row_id}:" in p.stdout


def test_release_refused_while_a_row_is_listed(tmp_path):
    out = tmp_path / "rel"
    p = subprocess.run(["make", "release", f"RELEASE_DIR={out}"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "release refused" in p.stderr and "Traceback" not in p.stderr, p.stderr
    assert not out.exists()


def test_release_goes_through_on_an_empty_list(tmp_path):
    out = tmp_path / "rel"
    p = subprocess.run(["make", "release", f"RELEASE_DIR={out}", f"UNMET={CASES / 'unmet_empty.md'}"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    [tgz] = out.glob("bolide-*.tar.gz")
    with tarfile.open(tgz) as tf:
        names = tf.getnames()
    top = tgz.name[:-len(".tar.gz")]
    for folder in ("lef", "lib", "cdl", "verilog", "gds"):
        assert any(n.startswith(f"{top}/{folder}/") for n in names), (folder, names[:10])
    assert f"{top}/gds/hpst_latch_1.gds" in names and f"{top}/cdl/hpst_latch_1.cdl" in names


# ---------------------------------------------------------------- test inputs, kit names
def _untracked(root: Path) -> list[str]:
    """Files under tests/cases and tests/fixtures that git does not track."""
    p = subprocess.run(["git", "ls-files", "tests/cases", "tests/fixtures"], cwd=root,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    tracked = set(p.stdout.split())
    on_disk = {str(f.relative_to(root)) for d in ("tests/cases", "tests/fixtures")
               for f in (root / d).rglob("*") if f.is_file()}
    return sorted(on_disk - tracked)


def test_cases_and_fixtures_are_tracked_by_git():
    bad = _untracked(ROOT)
    assert not bad, f"not tracked by git (git add -f): {bad}"


def test_untracked_fixture_is_found(tmp_path):
    """The check is not vacuous: an ignored .spef fixture that was not added with -f is found."""
    git = lambda *a: subprocess.run(["git", *a], cwd=tmp_path, check=True, capture_output=True)  # noqa: E731
    git("init", "-q")
    (tmp_path / ".gitignore").write_text("*.spef\n")
    (tmp_path / "tests" / "fixtures").mkdir(parents=True)
    (tmp_path / "tests" / "cases").mkdir()
    (tmp_path / "tests" / "cases" / "a.v").write_text("module a; endmodule\n")
    (tmp_path / "tests" / "fixtures" / "b.spef").write_text("*SPEF\n")
    git("add", "tests")
    assert _untracked(tmp_path) == ["tests/fixtures/b.spef"]
    git("add", "-f", "tests/fixtures/b.spef")
    assert _untracked(tmp_path) == []


# where code names a kit: $PDK_ROOT/<kit>, PDK=<kit>, --pdk <kit>, KIT_NAME = "<kit>"
KIT_USE = re.compile(r"""(?:PDK_ROOT\)?/|\bPDK\s*=\s*|["']PDK["']\s*[:,]\s*|--pdk[\s=]+|["']--pdk["'],\s*|"""
                     r"""KIT_NAME\s*=\s*|pdk_root\s*/\s*)["']?([A-Za-z][\w.-]+)""")


def test_only_kits_on_this_machine_are_named():
    kits = {p.name for p in get_kit().pdk_root.iterdir() if p.is_dir()}
    files = [f for d in ("bolide", "tests", "flow") for f in (ROOT / d).rglob("*")
             if f.is_file() and f.suffix in (".py", ".tcl", ".mk", ".sdc", ".spice", ".v", ".cdl")]
    files += [ROOT / "Makefile", ROOT / ".ci" / "run"]
    found = {}
    for f in files:
        for m in KIT_USE.finditer(f.read_text(errors="replace")):
            name = m.group(1).rstrip(".")
            if name in ("KIT_NAME", "PDK", "ihp") or name.startswith(("$", "{")):
                continue
            found.setdefault(name, str(f.relative_to(ROOT)))
    assert "ihp-sg13g2" in found, "the kit name was not found where code names it"
    stray = {n: f for n, f in found.items() if n not in kits and n != "nokit"}
    assert not stray, f"kits not on this machine named in code: {stray}"


def test_kit_name_scan_finds_a_stray_name(tmp_path):
    """The scan is not vacuous: a made-up kit name where code names a kit is found."""
    text = 'env = dict(os.environ, PDK="nokit")\n'
    assert [m.group(1) for m in KIT_USE.finditer(text)] == ["nokit"]
    assert os.path.isdir(get_kit().pdk_root / "ihp-sg13g2")


def test_ci_runs_exactly_the_readme_test_command():
    """README's first two lines: the main job and the test command; .ci/run ends in exactly
    the test command, after installing the Debian packages it lists."""
    first = (ROOT / "README.md").read_text().splitlines()[:2]
    assert first == ["make all", "make test"], first
    ci = (ROOT / ".ci" / "run").read_text()
    assert ci.rstrip().splitlines()[-1] == f"exec {first[1]}", ci
    assert "apt-get update" in ci and "apt-get install" in ci
    pkgs = re.sub(r"#.*", "", (ROOT / ".ci" / "debian-packages").read_text()).split()
    assert {"make", "git"} <= set(pkgs), pkgs
