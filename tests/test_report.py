from zebrabias.cells import signed_off


def test_size_of_mirror_n124_by_hand(tmp_path):
    # x: nmosHV 2/1 um has Activ 1.68 um wide, drain centre at 1.53 um.
    #    PCell offset 0.12 um, moved up to put the drain on a 0.48 um track: 0.39 um.
    #    unit 0.39 + 1.68 + 0.12 = 2.19 -> 2.40 um; 9 columns from x = 0.48 end at 22.08 um.
    #    trunks g, d0, d1, d2 at 22.56 ... 24.00 um; opening 24.00 + 0.48 = 24.48 um.
    #    ptap ring 0.78 um each side, ThickGateOx 0.30 um past it: 24.48 + 1.56 + 0.60 = 26.64 um.
    # y: row base 0.84 um; Activ top 0.84 + 0.56 + 2.00; gate strip top 0.84 + 3.02 = 3.86 um.
    #    first track snap(3.86 + 0.10 + 0.095 = 4.055) = 4.32 um; four tracks end at 5.76 um.
    #    next base snap(6.24, 0.42) = 6.30 um; opening top snap(6.30 + 0.48 - 0.42) = 6.72 um.
    #    6.72 + 1.56 + 0.60 = 8.88 um.
    cell = next(cell for cell in signed_off() if cell.name == "mirror_n124")
    report = cell.layout(str(tmp_path / "m.gds"))
    assert "size: 26.64 x 8.88 um" in report.splitlines()
