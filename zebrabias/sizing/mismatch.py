"""Pelgrom spreads of drain current from the kit's mismatch parameters."""

import functools
import math
import os
import re

from ..errors import ZebrabiasError

# the kit's names of the HV devices' mismatch parameters
KIT_NAMES = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}

# rppd's mismatch, which cornerRES.lib's section res_typ_mismatch brings in from the subckt rppd of
# resistors_mod_mismatch.lib: smm_rsh = 1.5 (% um, sheet), smm_w = 0.01 and smm_l = 0.01 (um^1.5),
# each drawn per instance and divided by sqrt(L W), sqrt(L) and sqrt(W) in r3_cmc
RPPD_NAMES = ("smm_rsh", "smm_w", "smm_l")


def kit_file(name="sg13g2_moshv_mismatch.lib"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ZebrabiasError("PDK_ROOT is not set; the mismatch parameters are read from the kit")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", name)


@functools.lru_cache(maxsize=None)
def parameters(device, path=None):
    """(Vth sigma in V um, mobility sigma in um, W sigma in m, L sigma in m) of one
    device, as the kit's mismatch section draws them for each instance."""
    if device not in KIT_NAMES:
        raise ZebrabiasError(f"unknown device '{device}'; known: {', '.join(KIT_NAMES)}")
    path = path or kit_file()
    try:
        text = open(path).read()
    except OSError as error:
        raise ZebrabiasError(f"cannot read the kit's mismatch parameters {path}: {error.strerror}") from None
    found = []
    for suffix in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
        name = f"{KIT_NAMES[device]}_{suffix}"
        match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise ZebrabiasError(f"{path} has no parameter {name}")
        value = float(match.group(1))
        if value < 0:
            raise ZebrabiasError(f"{path}: {name} is negative")
        found.append(value)
    return tuple(found)


@functools.lru_cache(maxsize=None)
def resistor_parameters(path=None):
    """(sheet sigma in % um, W sigma in um^1.5, L sigma in um^1.5) of one rppd
    instance, from the subckt rppd of the kit's resistor mismatch models."""
    path = path or kit_file("resistors_mod_mismatch.lib")
    try:
        text = open(path).read()
    except OSError as error:
        raise ZebrabiasError(f"cannot read the kit's resistor mismatch parameters {path}: {error.strerror}") from None
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ZebrabiasError(f"{path} has no subckt rppd")
    found = []
    for name in RPPD_NAMES:
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", body.group(1), re.MULTILINE)
        if not match:
            raise ZebrabiasError(f"{path}: the subckt rppd has no parameter {name}")
        value = float(match.group(1))
        if value < 0:
            raise ZebrabiasError(f"{path}: {name} of rppd is negative")
        found.append(value)
    return tuple(found)


def resistor_sigma(w_um, l_um, units, body_fraction=1.0):
    """Relative sigma of the resistance of units rppd units of w x l um in series.

    Each unit draws its sheet resistance, W and L on its own. The heads do not
    vary, so only body_fraction of the string's resistance (the rest being the
    heads) moves with them."""
    for name, value in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ZebrabiasError(f"{name} must be a positive number, got {value!r}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ZebrabiasError(f"units must be a whole number of 1 or more, got {units!r}")
    if isinstance(body_fraction, bool) or not isinstance(body_fraction, (int, float)) or not 0 < body_fraction <= 1:
        raise ZebrabiasError(f"body_fraction must lie above 0 and at most 1, got {body_fraction!r}")
    sheet, dw, dl = resistor_parameters()
    terms = (
        sheet / 100 / math.sqrt(w_um * l_um),
        dw / (w_um * math.sqrt(l_um)),
        dl / (l_um * math.sqrt(w_um)),
    )
    return body_fraction * math.sqrt(sum(term * term for term in terms) / units)


def device_sigma(device, w_um, l_um, count, gm_id):
    """Relative sigma of the drain current of count parallel instances of w x l um,
    each with its own draw, at gm/Id (1/V).

    The kit draws Vth and mobility with sigma over sqrt(W L) and W and L with a
    fixed sigma in nm, so the current moves by gm/Id dVth, dbeta, dW/W and -dL/L."""
    for name, value in (("w_um", w_um), ("l_um", l_um), ("gm_id", gm_id)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ZebrabiasError(f"{name} must be a positive number, got {value!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ZebrabiasError(f"count must be a whole number of 1 or more, got {count!r}")
    vth, mobility, dw, dl = parameters(device)
    area = w_um * l_um
    terms = (
        gm_id * vth / math.sqrt(area),
        mobility / math.sqrt(area),
        dw / (w_um * 1e-6),
        dl / (l_um * 1e-6),
    )
    return math.sqrt(sum(term * term for term in terms) / count)


def gate_sigma(device, w_um, l_um, count, gm_id):
    """Sigma (V) of the gate-source voltage of count parallel instances at a fixed
    current and gm/Id (1/V): Vth, and beta over gm/Id."""
    return device_sigma(device, w_um, l_um, count, gm_id) / gm_id


def pair_sigma(first, second):
    """Relative sigma of the ratio of two currents with independent relative sigmas."""
    return math.hypot(first, second)


def total(terms):
    """Root sum of squares of independent relative sigmas."""
    return math.sqrt(sum(term * term for term in terms))
