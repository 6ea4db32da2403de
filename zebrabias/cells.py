"""The cells that the project builds and signs off."""

from .blocks import BiasGen
from .prims import CascodeStack, Mirror, Pair, ResistorString


def signed_off():
    return [
        Mirror(dev="sg13_hv_nmos", units=[1, 2, 4], pattern="centroid", ring="ptap", name="mirror_n124"),
        # trim-array shape: 2 + 2 + 4 + 8 half units in two rows
        Mirror(dev="sg13_hv_pmos", units=[2, 2, 4, 8], rows=2, pattern="centroid", ring="ntap",
               name="mirror_p2248"),
    ] + sizes() + primitives() + corners() + spacings()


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


def primitives():
    """The other primitives, each at a size the blocks use."""
    return [
        # a finger of the OTA's input pair
        Pair(dev="sg13_hv_nmos", w=10000, l=450, units=2, pattern="ABBA", ring="ptap", name="pair_n_abba"),
        # the beta multiplier's PMOS mirror unit
        Pair(dev="sg13_hv_pmos", w=8000, l=8000, units=2, pattern="cross", ring="ntap", name="pair_p_cross"),
        # a finger of the OTA's sink under its NMOS cascode
        CascodeStack(dev="sg13_hv_nmos", w=10000, l=2000, wc=10000, lc=1000, units=2, ring="ptap",
                     name="cascode_n"),
        # the beta multiplier's resistor, about 8 kOhm
        ResistorString(w=1000, l=5000, units=6, connect="series", ring="ptap", name="rstring_8k"),
    ]


def corners():
    """The five ntap layouts whose ring corners broke Cnt.b and M1.b before the
    ring drew its own contacts: three pmos mirrors as they were found, and two
    pmos mirrors inside the openings of Ring(kind="ntap", width=8160, height=12180)
    and Ring(kind="ntap", width=38400, height=7140), so that each cell has a schematic."""
    return [
        Mirror(dev="sg13_hv_pmos", units=[6, 6, 1], w=500, l=600, name="corner_p661"),
        Mirror(dev="sg13_hv_pmos", units=[8, 4, 4, 3], w=300, l=1000, name="corner_p8443"),
        Mirror(dev="sg13_hv_pmos", units=[6, 2, 1], w=1000, l=1000, name="corner_p621"),
        # this mirror needs just the 8.16 x 12.18 um opening
        Mirror(dev="sg13_hv_pmos", units=[2, 2], rows=2, dummies=False, name="corner_ring_8160x12180"),
        # this one needs 10.56 x 7.14 um; the opening is widened to 38.4 um
        Mirror(dev="sg13_hv_pmos", units=[1, 2], dummies=False, opening=(38400, 7140),
               name="corner_ring_38400x7140"),
    ]


def spacings():
    """Three sizes at which a source bus broke M1.b or rppd units broke Sal.b, before
    the bus carried its riser's Via1 and the units kept Sal.b between their boxes."""
    return [
        Pair(dev="sg13_hv_nmos", w=7950, l=3190, units=6, pattern="ABBA", dummies=False, ring="ptap",
             name="bus_pair_n6"),
        CascodeStack(dev="sg13_hv_nmos", w=5000, l=5280, wc=5000, lc=7430, units=3, ring="ptap",
                     name="bus_cascode_n3"),
        ResistorString(w=4000, l=8440, units=2, connect="series", dummies=False, ring="ptap", name="rstring_w4"),
    ]


def checked():
    """(cell name, our own layout checks) for every signed-off cell: the centroid
    check on mirrors and pairs drawn with end dummies (the check asks for them; the
    two ring cases of corners() leave them out to fit their openings), the ring
    check on every cell."""
    def centred(cell):
        return isinstance(cell, (Mirror, Pair)) and cell.dummies
    return [(cell.name, ["centroid", "ring"] if centred(cell) else ["ring"]) for cell in signed_off()]


def block_checked():
    """(GDS file stem, subcell, our own layout checks) for every ring and array drawn inside a
    block: the centroid check on its mirrors and pairs, the ring check on every subcell. The
    banks of single half units hold groups that are not matched to each other (M2 alone, and
    copies of M1 with odd unit counts), so they get the ring check only."""
    from .blocks import biasgen_layout

    found = []
    for block in blocks():
        for tier in biasgen_layout.floorplan(block).tiers:
            for cell in tier:
                centred = isinstance(cell.prim, (Mirror, Pair)) and cell.prim.dummies
                found.append((block.name, cell.name, ["centroid", "ring"] if centred else ["ring"]))
    return found


def blocks():
    """The blocks, each with its netlist and layout."""
    return [BiasGen(legs=["mdac1", "mdac2", "mdac3"], trim_bits=3, pd_mode="cyclic", name="biasgen")]
