"""Where the commands find the repository files they read."""

import os

PACKAGE = os.path.dirname(os.path.abspath(__file__))
CHECKOUT = os.path.dirname(PACKAGE)

# setup.py copies these into the wheel's zebrabias/data, each under its own path
SHIPPED = (
    "signoff/zebrabias.limits.toml",
    "specs/*.yaml",
    "benches/sizing/*.cir",
    "benches/gmid/*.cir",
)

# Only a built wheel has zebrabias/data. A checkout, installed editable or not at
# all, reads its own files, so the locked limits are never read from a copy there.
PACKAGED = os.path.join(PACKAGE, "data")
ROOT = PACKAGED if os.path.isdir(PACKAGED) else CHECKOUT


def path(*parts):
    return os.path.join(ROOT, *parts)
