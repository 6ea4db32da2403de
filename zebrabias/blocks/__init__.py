"""Blocks built from the primitives: the bias generator and the OTA."""

from .biasgen import BiasGen  # noqa: F401
