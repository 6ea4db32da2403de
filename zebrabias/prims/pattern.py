"""Unit placement patterns for mirror arrays.

A pattern is a list of rows, bottom row first; each entry is a device index or
DUMMY. "centroid" places the units point-symmetric about the array centre, so
every device's centroid is the centre. "interdigitated" makes every row the
same mirror-symmetric sequence, so each device has its centroid on the centre
line of every row.
"""

from ..errors import ZebrabiasError

DUMMY = None
PATTERNS = ("centroid", "interdigitated")

# Units of all devices of one primitive, dummies not counted. The largest primitive of
# the blocks is the bias generator's core array, 32 units at 3 trim bits and 256 at 6,
# the most it takes. A mirror of 512:512 keeps within the span limit only in two or
# more rows. In two rows at l=450 nm it draws in about 4 s and 210 MB on laygo2.
UNIT_LIMIT = 1024


def check_total(total, what):
    if total > UNIT_LIMIT:
        raise ZebrabiasError(f"{what}: {total} units in all, over the limit of {UNIT_LIMIT} units in one primitive")
    return total


def _whole(text, part, refusal):
    """A positive whole number. Its digits are counted first, because int() refuses very long strings."""
    if not (part.isascii() and part.isdigit()) or not part.strip("0"):
        raise ZebrabiasError(refusal)
    if len(part.lstrip("0")) > len(str(UNIT_LIMIT)):
        raise ZebrabiasError(f"units '{text}': over the limit of {UNIT_LIMIT} units in one primitive")
    return int(part)


def parse_units(text):
    refusal = f"units '{text}': every entry must be a positive whole number, as in 1:2:4"
    units = [_whole(text, part.strip(), refusal) for part in str(text).split(":")]
    if len(units) < 2:
        raise ZebrabiasError(f"units '{text}': a mirror needs at least two devices, as in 1:2:4")
    check_total(sum(units), f"units '{text}'")
    return units


def parse_count(text, devices=1):
    """Units of each device as --units of the pair, cascode and rstring gives them; devices is the device count."""
    count = _whole(text, str(text).strip(), f"units '{text}' must be a positive whole number")
    check_total(count * devices, f"units '{text}'")
    return count


def _text(units):
    return ":".join(str(u) for u in units)


def device_name(index):
    return f"d{index}"


def _check(units, rows, pattern):
    if pattern not in PATTERNS:
        raise ZebrabiasError(f"unknown pattern '{pattern}'; known: {', '.join(PATTERNS)}")
    if not units or any(not isinstance(u, int) or isinstance(u, bool) or u <= 0 for u in units):
        raise ZebrabiasError(f"units {units}: every entry must be a positive whole number")
    if not isinstance(rows, int) or isinstance(rows, bool) or rows <= 0:
        raise ZebrabiasError(f"rows must be a positive whole number, got {rows!r}")
    total = check_total(sum(units), f"units {_text(units)}")
    if total % rows:
        raise ZebrabiasError(f"{total} units do not fill {rows} rows evenly")
    if pattern == "interdigitated":
        uneven = [device_name(i) for i, u in enumerate(units) if u % rows]
        if uneven:
            raise ZebrabiasError(
                f"interdigitated in {rows} rows needs every unit count to divide by {rows}; "
                f"{', '.join(uneven)} do not")


def _deal(counts, slots_by_rank):
    """Give each device its number of slot groups, interleaving the devices
    from the centre outwards by largest remaining share."""
    total = sum(counts)
    given = [0] * len(counts)
    out = []
    for step, slots in enumerate(slots_by_rank):
        share = [counts[i] * (step + 1) / total - given[i] for i in range(len(counts))]
        best = max((i for i in range(len(counts)) if given[i] < counts[i]), key=lambda i: (share[i], -i))
        given[best] += 1
        out.append((best, slots))
    return out


def _symmetric(units, rows, cols, what):
    """Assign slots in pairs symmetric under (r, c) -> (rows-1-r, cols-1-c)."""
    odd = [i for i, u in enumerate(units) if u % 2]
    centre = (rows // 2, cols // 2) if rows % 2 and cols % 2 else None
    if len(odd) > 1 or (odd and centre is None):
        names = " and ".join(device_name(i) for i in odd)
        raise ZebrabiasError(
            f"{what} admit no exact common centroid: "
            f"{names} have odd unit counts, and only one unit can sit on the centre")
    grid = [[DUMMY] * cols for _ in range(rows)]
    if centre is not None:
        grid[centre[0]][centre[1]] = odd[0]
    pairs = []
    seen = set()
    for r in range(rows):
        for c in range(cols):
            mate = (rows - 1 - r, cols - 1 - c)
            if (r, c) == centre or (r, c) in seen:
                continue
            seen.update({(r, c), mate})
            distance = (2 * r - rows + 1) ** 2 + (2 * c - cols + 1) ** 2
            pairs.append((distance, r, c, mate))
    pairs.sort()
    counts = [u // 2 for u in units]
    for device, (_, r, c, mate) in _deal(counts, pairs):
        grid[r][c] = device
        grid[mate[0]][mate[1]] = device
    return grid


def make_pattern(units, rows=1, pattern="centroid", dummies=True):
    _check(units, rows, pattern)
    cols = sum(units) // rows
    if pattern == "centroid":
        what = f"units {_text(units)} in {rows} row{'s' if rows > 1 else ''}"
        grid = _symmetric(units, rows, cols, what)
    else:
        per_row = [u // rows for u in units]
        what = f"units {_text(units)} in {rows} interdigitated row{'s' if rows > 1 else ''} ({_text(per_row)} a row)"
        row = _symmetric(per_row, 1, cols, what)[0]
        grid = [list(row) for _ in range(rows)]
    if dummies:
        grid = [[DUMMY] + row + [DUMMY] for row in grid]
    return grid


def centroids(grid):
    """Centroid (column, row) of each device in slot units."""
    sums = {}
    for r, row in enumerate(grid):
        for c, device in enumerate(row):
            if device is DUMMY:
                continue
            sx, sy, n = sums.get(device, (0, 0, 0))
            sums[device] = (sx + c, sy + r, n + 1)
    return {d: (sx / n, sy / n) for d, (sx, sy, n) in sorted(sums.items())}


def render(grid):
    return "\n".join(" ".join("x" if d is DUMMY else chr(ord("A") + d) for d in row)
                     for row in reversed(grid))
