"""SG13G2 layers and the rule values that the generators use.

Each rule names the section of "SG13G2 Layout Rules" (IHP, Rev. 0.4) it comes
from. Lengths are integers in nanometres, the database unit of every GDS we write.
"""

DBU_UM = 0.001
KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.label": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.label": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.label": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.label": (67, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
}


class Rule:
    def __init__(self, name, value_um, section, area=False):
        self.name = name
        self.value = round(value_um * (1e6 if area else 1000))
        self.unit = "nm2" if area else "nm"
        self.section = section

    def __int__(self):
        return self.value

    def __repr__(self):
        return f"{self.name} = {self.value} {self.unit} ({self.section})"


def _rule(name, value_um, section, area=False):
    return Rule(name, value_um, section, area)


RULES = {r.name: r for r in [
    _rule("grid", 0.005, "3.1 Grid Rules"),
    _rule("NW.e1", 0.62, "5.1 NWell"),
    _rule("NW.c1", 0.62, "5.1 NWell"),
    _rule("NW.e", 0.24, "5.1 NWell"),
    _rule("NBL.a", 1.00, "5.3 nBuLay"),
    _rule("NBL.b", 1.50, "5.3 nBuLay"),
    _rule("NBL.f", 0.50, "5.3 nBuLay"),
    _rule("Act.b", 0.21, "5.5 Activ"),
    _rule("TGO.a", 0.27, "5.7 ThickGateOxide"),
    _rule("Gat.a3", 0.45, "5.8 GatPoly"),
    _rule("Gat.a4", 0.40, "5.8 GatPoly"),
    _rule("Gat.c", 0.18, "5.8 GatPoly"),
    _rule("pSD.c1", 0.03, "5.10 pSD"),
    _rule("pSD.b", 0.31, "5.10 pSD"),
    _rule("pSD.l", 0.25, "5.10 pSD", area=True),
    _rule("EXTB.b", 0.31, "5.12 EXTBlock"),
    _rule("Sal.b", 0.42, "5.13 SalBlock"),
    _rule("Cnt.a", 0.16, "5.14 Cont"),
    _rule("Cnt.b", 0.18, "5.14 Cont"),
    _rule("Cnt.b1", 0.20, "5.14 Cont"),
    _rule("Cnt.c", 0.07, "5.14 Cont"),
    _rule("Cnt.d", 0.07, "5.14 Cont"),
    _rule("Cnt.e", 0.14, "5.14 Cont"),
    _rule("M1.a", 0.16, "5.16 Metal1"),
    _rule("M1.b", 0.18, "5.16 Metal1"),
    _rule("M1.c1", 0.05, "5.16 Metal1"),
    _rule("M1.d", 0.09, "5.16 Metal1"),
    _rule("M1.e", 0.22, "5.16 Metal1"),
    _rule("Mn.a", 0.20, "5.17 Metal(n=2-5)"),
    _rule("Mn.b", 0.21, "5.17 Metal(n=2-5)"),
    _rule("Mn.d", 0.144, "5.17 Metal(n=2-5)"),
    _rule("V1.a", 0.19, "5.19 Via1"),
    _rule("V1.c", 0.01, "5.19 Via1"),
    _rule("V1.c1", 0.05, "5.19 Via1"),
    _rule("Vn.a", 0.19, "5.20 Via(n=2-4)"),
    _rule("Vn.c", 0.005, "5.20 Via(n=2-4)"),
    _rule("Vn.b", 0.22, "5.20 Via(n=2-4)"),
    _rule("Vn.c1", 0.05, "5.20 Via(n=2-4)"),
    _rule("NW.b1", 1.80, "5.1 NWell"),
    _rule("NBL.c", 3.20, "5.3 nBuLay"),
    # not in the layout rules document; the kit's KLayout deck lists it among its extra rules
    _rule("Rppd.a", 0.50, "Rppd, extra rules of the KLayout DRC deck"),
]}


def rule(name):
    return RULES[name].value


# Devices the generators know, with the PCell that draws each
DEVICES = {
    "sg13_hv_nmos": {"pcell": "nmosHV", "polarity": "n", "lmin": rule("Gat.a3"), "rail": "VSS", "tap": "ptap"},
    "sg13_hv_pmos": {"pcell": "pmosHV", "polarity": "p", "lmin": rule("Gat.a4"), "rail": "VDD", "tap": "ntap"},
}

# The PCells draw a device without contacts below this finger width or off this step
FINGER_MIN = 300
FINGER_STEP = 10

# Tap rings, drawn by prims/ring.py: bar width and the net the ring ties.
# ptap: two contacts across, 0.14 um in from each edge; ntap: three, 0.08 um in.
TAPS = {
    "ptap": {"width": 780, "net": "VSS"},
    "ntap": {"width": 1000, "net": "VDD"},
}
