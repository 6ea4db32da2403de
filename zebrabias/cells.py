"""The cells that the project builds and signs off."""

from .prims import Mirror


def signed_off():
    return [
        Mirror(dev="sg13_hv_nmos", units=[1, 2, 4], pattern="centroid", ring="ptap", name="mirror_n124"),
        # trim-array shape: 2 + 2 + 4 + 8 half units in two rows
        Mirror(dev="sg13_hv_pmos", units=[2, 2, 4, 8], rows=2, pattern="centroid", ring="ntap",
               name="mirror_p2248"),
    ]
