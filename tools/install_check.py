"""Refuse to install this checkout into a Python that has zebrabias from another folder.

make install runs it before pip with the checkout as its argument, and exit
status 1 refuses. pip install -e would otherwise re-point that Python's
zebrabias here without a word, and the other checkout would then run this
one's code.
"""

import importlib.metadata
import json
import os
import sys
import sysconfig
from urllib.parse import unquote, urlparse


def installed_from():
    """The folder or file that pip's zebrabias in this Python came from; None when it has none.

    Only the folders pip installs into count. A venv made with
    --system-site-packages sees the machine's zebrabias too, but pip leaves that
    one alone."""
    folders = sorted({sysconfig.get_path("purelib"), sysconfig.get_path("platlib")})
    found = next(iter(importlib.metadata.distributions(name="zebrabias", path=folders)), None)
    if found is None:
        return None
    text = found.read_text("direct_url.json")
    url = json.loads(text).get("url", "") if text else ""
    if not url.startswith("file://"):
        return "a package index"
    return os.path.realpath(unquote(urlparse(url).path))


def main(argv):
    if len(argv) != 1:
        print("usage: install_check.py CHECKOUT", file=sys.stderr)
        return 2
    here = os.path.realpath(argv[0])
    origin = installed_from()
    if origin is None or origin == here:
        return 0
    print(f"make install: {sys.executable} already has zebrabias from {origin}, and installing\n"
          f"{here} would re-point it. Set up a venv for this checkout (README, Set-up and use),\n"
          "or run make install REPOINT=1 to re-point it on purpose.", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
