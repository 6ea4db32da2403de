import os
import re
import subprocess
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

with open(os.path.join(ROOT, "signoff", "zebrabias.toml"), "rb") as handle:
    FAULTS = tomllib.load(handle).get("fault", [])


def test_every_fault_has_a_patch():
    assert FAULTS
    for fault in FAULTS:
        assert os.path.isfile(os.path.join(ROOT, fault["patch"])), fault["name"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_applies_to_the_tree(fault):
    # signoff applies each patch to a copy; a patch that no longer applies voids the fault's run
    path = os.path.join(ROOT, fault["patch"])
    with open(path) as handle:
        text = handle.read()
    assert text.startswith("Deliberate test bug"), fault["name"]
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", path], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?i)fuzz|failed", done.stdout), done.stdout
