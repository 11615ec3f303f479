# The CI script's look for the tools of make check, on a PATH of stand-ins, and the README's table of them.

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
TOOLS = ["klayout", "magic", "ngspice", "yosys", "openroad", "iverilog", "signoff"]


def machine(tmp_path, missing=None):
    """The environment of a machine with every tool of make check except missing."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in ("bash", "dirname", "grep", "nproc"):
        (folder / name).symlink_to(shutil.which(name))
    (folder / "make").symlink_to(REPO / "tests" / "cases" / "ci_make.sh")
    (folder / "git").symlink_to(REPO / "tests" / "cases" / "ci_git.sh")
    for name in ["dpkg", *TOOLS]:
        if name != missing:
            (folder / name).write_text("#!/bin/sh\nexit 0\n")
            (folder / name).chmod(0o755)
    kit, flow = tmp_path / "pdk", tmp_path / "flow"
    if missing != "kit":
        (kit / "ihp-sg13g2").mkdir(parents=True)
    if missing != "FLOW_HOME":
        flow.mkdir()
        (flow / "Makefile").write_text("")
        if missing != "platform":
            (flow / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    environment = {"PATH": str(folder), "PDK_ROOT": str(kit), "FLOW_HOME": str(flow), "CI_MAKE_LOG": str(tmp_path / "make.log")}
    return environment


def ci(tmp_path, missing=None, **extra):
    return subprocess.run([str(REPO / ".ci" / "run")], env=machine(tmp_path, missing) | extra, capture_output=True, text=True, timeout=60)


def test_every_tool_there(tmp_path):
    run = ci(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "make.log").read_text() == "setup\ncheck\n"


@pytest.mark.parametrize("status", [" M cells/INV_X1.cdl", "?? cells/NAND2.cdl", " M signoff/laneslice.toml\n M lib/laneslice_tt.lib"])
def test_tree_changed_by_make_check_fails(tmp_path, status):
    run = ci(tmp_path, CI_GIT_STATUS=status)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "ci: make check changed or added files in the tree" in run.stderr
    assert status.splitlines()[-1] in run.stderr
    assert (tmp_path / "make.log").read_text() == "setup\ncheck\n"


def test_tree_that_git_cannot_read_fails(tmp_path):
    run = ci(tmp_path, CI_GIT_FAILS="1")
    assert run.returncode == 1, run.stdout + run.stderr
    assert "ci: git status cannot read the tree" in run.stderr


@pytest.mark.parametrize("missing, message", [(tool, f"ci: {tool} is not installed") for tool in TOOLS] + [
    ("kit", "ci: no IHP SG13G2 kit in"),
    ("FLOW_HOME", "ci: no OpenROAD-flow-scripts in FLOW_HOME="),
    ("platform", "has no ihp-sg13g2 platform"),
])
def test_missing_tool_stops_ci(tmp_path, missing, message):
    run = ci(tmp_path, missing)
    assert run.returncode == 1, run.stdout + run.stderr
    assert message in run.stderr
    assert not (tmp_path / "make.log").exists()


def test_readme_names_the_tools_that_ci_looks_for():
    loop = re.search(r"^for tool in (.*); do$", (REPO / ".ci" / "run").read_text(), re.MULTILINE)
    assert loop, ".ci/run has no loop over its tools"
    looked_for = loop[1].split()
    assert sorted(looked_for) == sorted(TOOLS + ["/usr/bin/python3"])

    text = (REPO / "README.md").read_text()
    table = text.partition("| tool | called by |")[2].partition("\n\n")[0]
    rows = [line for line in table.splitlines() if line.startswith("| ") and not line.startswith("|---")]
    named = [re.search(r"`([^`]+)`", row.split("|")[1])[1] for row in rows]
    assert sorted(named) == sorted(looked_for + ["FLOW_HOME"])


def test_readme_layout_names_only_what_exists():
    table = (REPO / "README.md").read_text().partition("## Layout of the repository")[2].partition("\n\n")[2].partition("\n\n")[0]
    rows = [line.split("|")[1:3] for line in table.splitlines() if line.startswith("| `")]
    assert len(rows) > 5
    for first, second in rows:
        paths = re.findall(r"`([^`]+)`", first)
        assert paths, first
        for path in paths:
            assert (REPO / path).exists(), f"the README names {path}, which does not exist"
        # folders named beside a single folder lie within it
        if len(paths) == 1 and paths[0].endswith("/"):
            for folder in re.findall(r"`([\w.]+/)`", second):
                assert (REPO / paths[0] / folder).is_dir(), f"the README names {paths[0]}{folder}, which does not exist"
