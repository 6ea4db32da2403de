"""The cells that the project builds and signs off."""

from .prims import Mirror


def signed_off():
    return [
        Mirror(dev="sg13_hv_nmos", units=[1, 2, 4], pattern="centroid", ring="ptap", name="mirror_n124"),
        # trim-array shape: 2 + 2 + 4 + 8 half units in two rows
        Mirror(dev="sg13_hv_pmos", units=[2, 2, 4, 8], rows=2, pattern="centroid", ring="ntap",
               name="mirror_p2248"),
    ] + sizes()


def sizes():
    """The same generator at the ends of its range, so DRC and LVS hold beyond the two cells above."""
    return [
        Mirror(dev="sg13_hv_nmos", units=[1, 2, 4], w=300, l=450, name="mirror_n124_min"),
        Mirror(dev="sg13_hv_pmos", units=[1, 2, 4], w=300, l=400, name="mirror_p124_min"),
        Mirror(dev="sg13_hv_pmos", units=[2, 4], w=8000, l=8000, name="mirror_p24_leg"),
        Mirror(dev="sg13_hv_nmos", units=[3, 2, 4], rows=3, name="mirror_n324_rows3"),
        Mirror(dev="sg13_hv_pmos", units=[4, 2, 1], pattern="interdigitated", w=5000, l=3000,
               name="mirror_p421_inter"),
        Mirror(dev="sg13_hv_nmos", units=[1, 2, 4, 8], rows=3, w=10000, l=450, name="mirror_n1248_wide"),
    ]
