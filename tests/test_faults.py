"""Planted faults."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# DNL at 10 bits that the fault must push the model past, the limit of the specification's row dnl10
DNL10_LIMIT = 0.9


def copy_with_patch(patch, folder):
    """A copy of the project's sources in folder with a fault's patch applied."""
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", "spec", ".git", "__pycache__", "*.egg-info",
                                                                ".pytest_cache"))
    run = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True)
    if run.returncode:
        raise ValueError(f"{patch.name} does not apply: {run.stderr.strip()}")
    return folder


def dnl10(output):
    """The figure dnl10_lsb that the dnl bench printed, or a ValueError."""
    found = re.findall(r"^dnl10_lsb = (\S+)$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of dnl10_lsb in the output; expected one")
    return float(found[0])


# Say what each patch is in its first lines, and apply it to the tree
@pytest.mark.parametrize("name", ["msb_63_units", "oos_caps_tenth", "reset_nfets_missing"])
def test_patch_says_deliberate(name):
    print(f"reading the first line of {name}.patch")
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


@pytest.mark.parametrize("name", ["msb_63_units", "oos_caps_tenth", "reset_nfets_missing"])
def test_patch_applies(name):
    print(f"checking that {name}.patch applies to the tree")
    run = subprocess.run(["git", "apply", "--check", str(FAULTS / f"{name}.patch")], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr


# Read the figure, and refuse a missing, repeated or garbled one
def test_reads_dnl10():
    assert dnl10("corner tt\ndnl10_lsb = 1.0\ndnl14_lsb = 1\n") == 1.0


@pytest.mark.parametrize("text", ["", "dnl10_lsb = 1\ndnl10_lsb = 1\n", "dnl10_lsb = one\n"],
                         ids=["missing", "twice", "garbled"])
def test_refuses_bad_output(text):
    with pytest.raises(ValueError):
        dnl10(text)


# Refuse a patch that does not apply
def test_refuses_broken_patch(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text("Deliberate test bug\n\n--- a/nothing.py\n+++ b/nothing.py\n@@ -1 +1 @@\n-a\n+b\n")
    with pytest.raises(ValueError, match="does not apply"):
        copy_with_patch(broken, tmp_path / "copy")


# Compile 63 units into the MSB group and see the model's DNL at 10 bits go past its limit
def test_msb_63_units_fails_dnl10(tmp_path):
    copy = copy_with_patch(FAULTS / "msb_63_units.patch", tmp_path / "copy")
    print("building cdac with the patch applied")
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    build = subprocess.run([sys.executable, "-m", "chutile.build", "cdac", "--out", "build"], cwd=copy,
                           capture_output=True, text=True, env=environment, timeout=300)
    assert build.returncode == 0, build.stderr
    print("extracting it with signoff")
    extract = subprocess.run(["signoff", "extract", "signoff/sar_frontend.toml", "cdac"], cwd=copy,
                             capture_output=True, text=True, timeout=900)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    netlist = copy / "build" / "extracted" / "cdac.spice"
    print("running the model over every code at tt")
    model = subprocess.run([sys.executable, str(ROOT / "benches" / "dnl_model.py"), "--netlist", str(netlist),
                            "--corner", "tt"], capture_output=True, text=True, timeout=300)
    assert model.returncode == 0, model.stderr
    found = dnl10(model.stdout)
    print(f"DNL at 10 bits with 63 MSB units: {found} LSB")
    assert found > DNL10_LIMIT
