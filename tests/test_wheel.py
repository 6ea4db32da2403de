import glob
import json
import os
import re
import shutil
import site
import subprocess
import sys
import tarfile
import zipfile

import pytest

from zebrabias import paths
from zebrabias.sizing import limits, spec

CHECKOUT = paths.CHECKOUT
CHECK = os.path.join(CHECKOUT, "tools", "install_check.py")
COUNT = re.compile(r"^(all targets met|1 target unmet|\d+ targets unmet)$")


def shipped_files():
    found = []
    for pattern in paths.SHIPPED:
        matches = sorted(glob.glob(os.path.join(CHECKOUT, pattern)))
        assert matches, pattern
        found += [os.path.relpath(match, CHECKOUT) for match in matches]
    return found


def clean_env():
    # nothing of the checkout may reach the installed package through the environment
    return {name: value for name, value in os.environ.items() if name not in ("PYTHONPATH", "PYTHONHOME")}


def run(command, cwd, timeout=120):
    return subprocess.run(command, cwd=cwd, env=clean_env(), capture_output=True, text=True, timeout=timeout)


def copy_checkout(target):
    """The files of the checkout that git tracks or would add, as a fresh clone with this work has them."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=CHECKOUT,
                            capture_output=True, text=True, check=True).stdout.split("\0")
    for name in filter(None, listed):
        source = os.path.join(CHECKOUT, name)
        if os.path.isfile(source):
            os.makedirs(os.path.join(target, os.path.dirname(name)), exist_ok=True)
            shutil.copy2(source, os.path.join(target, name))
    return target


# The checkout reads its own files

def test_checkout_reads_its_own_files():
    assert not os.path.exists(paths.PACKAGED)
    assert paths.ROOT == CHECKOUT
    assert limits.LIMITS == os.path.join(CHECKOUT, "signoff", "zebrabias.limits.toml")
    assert str(spec.SPEC_DIR) == os.path.join(CHECKOUT, "specs")


# make install's refusal

def fake_install(venv, url):
    """A zebrabias dist-info in a venv's site-packages, as pip leaves one; url None gives none of direct_url.json."""
    purelib = subprocess.run([os.path.join(venv, "bin", "python"), "-c",
                              "import sysconfig; print(sysconfig.get_path('purelib'))"],
                             capture_output=True, text=True, check=True).stdout.strip()
    info = os.path.join(purelib, "zebrabias-0.1.0.dist-info")
    os.makedirs(info)
    with open(os.path.join(info, "METADATA"), "w") as handle:
        handle.write("Metadata-Version: 2.1\nName: zebrabias\nVersion: 0.1.0\n")
    if url is not None:
        with open(os.path.join(info, "direct_url.json"), "w") as handle:
            json.dump({"dir_info": {"editable": True}, "url": url}, handle)


@pytest.mark.parametrize("installed, code, words", [
    (None, 0, ""),
    ("file://{checkout}", 0, ""),
    ("file://{other}", 1, "already has zebrabias from {other}, and installing"),
    ("https://example.org/zebrabias.whl", 1, "already has zebrabias from a package index"),
    ("no url", 1, "already has zebrabias from a package index"),
])
def test_install_check(tmp_path, installed, code, words):
    venv = tmp_path / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(venv)], check=True)
    other = tmp_path / "other"
    other.mkdir()
    if installed is not None:
        fake_install(venv, None if installed == "no url" else installed.format(checkout=CHECKOUT, other=other))
    done = run([str(venv / "bin" / "python"), CHECK, CHECKOUT], cwd=tmp_path)
    assert done.returncode == code
    assert words.format(other=other) in done.stderr
    if code:
        assert "REPOINT=1" in done.stderr


def test_makefile_passes_jobs_to_mc():
    done = run(["make", "-n", "-s", "mc", "N=5", "JOBS=3"], cwd=CHECKOUT)
    assert "-m zebrabias.mc --samples 5 --jobs 3" in done.stdout


# The wheel, built and installed

@pytest.mark.install
def test_sdist_carries_the_shipped_files(tmp_path):
    source = copy_checkout(tmp_path / "source")
    done = run([sys.executable, "-c", "import sys, setuptools.build_meta as meta; "
                "print(meta.build_sdist(sys.argv[1]))", str(tmp_path / "dist")], cwd=source)
    assert done.returncode == 0, done.stderr
    with tarfile.open(tmp_path / "dist" / done.stdout.split()[-1]) as archive:
        names = {name.split("/", 1)[1] for name in archive.getnames() if "/" in name}
    missing = [name for name in shipped_files() + ["setup.py"] if name not in names]
    assert missing == []


@pytest.mark.install
def test_wheel_installs_and_runs_outside_the_checkout(tmp_path):
    source = copy_checkout(tmp_path / "source")
    dist = tmp_path / "dist"
    done = run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation", "--no-index", "-q",
                "-w", str(dist), "."], cwd=source)
    assert done.returncode == 0, done.stderr
    (wheel,) = dist.glob("zebrabias-*.whl")

    # every module of the checkout, and every file the commands read
    with zipfile.ZipFile(wheel) as archive:
        names = set(archive.namelist())
    modules = [os.path.relpath(path, CHECKOUT) for path in glob.glob(os.path.join(CHECKOUT, "zebrabias", "**", "*.py"),
                                                                     recursive=True)]
    assert [name for name in modules if name not in names] == []
    assert [name for name in shipped_files() if f"zebrabias/data/{name}" not in names] == []
    assert "zebrabias/sizing/gmid_hv.csv" in names

    # a venv outside the tree that takes its dependencies from the machine
    venv = tmp_path / "venv"
    done = run([sys.executable, "-m", "venv", "--system-site-packages", str(venv)], cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    python = str(venv / "bin" / "python")
    if sys.prefix != sys.base_prefix:
        # the tests run in a venv of their own, whose packages the new one must see as well
        purelib = run([python, "-c", "import sysconfig; print(sysconfig.get_path('purelib'))"], cwd=tmp_path)
        with open(os.path.join(purelib.stdout.strip(), "outer.pth"), "w") as handle:
            handle.write("\n".join(site.getsitepackages()) + "\n")
    done = run([python, "-m", "pip", "install", "--no-deps", "--no-index", "-q", str(wheel)], cwd=tmp_path)
    assert done.returncode == 0, done.stderr

    work = tmp_path / "run"
    work.mkdir()
    done = run([python, "-c", "import zebrabias, zebrabias.paths, zebrabias.sizing.limits as limits; "
                "print(zebrabias.__file__); print(zebrabias.paths.ROOT); print(limits.LIMITS)"], cwd=work)
    assert done.returncode == 0, done.stderr
    module, root, locked = done.stdout.split("\n")[:3]
    assert module.startswith(str(venv) + os.sep)
    assert root.startswith(str(venv) + os.sep) and root.endswith(os.path.join("zebrabias", "data"))
    with open(locked, "rb") as copy, open(limits.LIMITS, "rb") as original:
        assert copy.read() == original.read()

    command = str(venv / "bin" / "zebrabias")
    done = run([command, "prim", "mirror", "--units", "1:2:4", "-o", "m124.gds"], cwd=work)
    assert done.returncode == 0, done.stderr
    assert sorted(os.listdir(work)) == ["m124.gds", "m124.report.txt", "m124.spice"]

    done = run([command, "block", "biasgen", "--work", "sizing", "--out", "blocks"], cwd=work)
    last = done.stdout.splitlines()[-1] if done.stdout else ""
    assert done.returncode in (0, 3), done.stderr
    assert COUNT.match(last), last
    assert done.returncode == (0 if last == "all targets met" else 3)
    assert sorted(os.listdir(work / "blocks")) == ["biasgen.report.txt", "biasgen.spice"]
