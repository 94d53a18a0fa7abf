"""Placement of clair_trim's units, read by ip/gen_clair_trim.py and layout/clair_trim.py."""

BITS = 8
SIZE = 16
DUMMY = "D"

# The trimmed grid on ap as drawn, top row first; the replica on an is its mirror image.
# Bit 7 is a checkerboard, and every other unit has its twin at the point mirrored about the
# centre, so every bit's centroid is the centre except bit 0's, which shares the middle
# four slots with the spare dummy and sits half a slot off on each axis.
# Every column holds bits 7, 6, 5, 4 and one smaller bit, the five bottom-plate tracks that
# fit under a column of plates.
GRID = (
    "7675767676757676",
    "6757674767376747",
    "7576767575767675",
    "5737476757573767",
    "7276757676767573",
    "6767675767674757",
    "7675767476757676",
    "47472717D7476767",
    "7676747071727474",
    "6767576747675767",
    "7574767675767676",
    "3757676767576727",
    "7673757576747375",
    "5767675757676757",
    "7476737674767576",
    "6767576767675767",
)

# Switch groups from the cell's outer edge towards its centre line
SWITCH_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)

TRACKS_PER_COLUMN = 5
CENTRE = (SIZE - 1) / 2
CENTROID_TOLERANCE = 0.5  # slots on each axis


def slots(grid=GRID):
    """Symbol of every slot, keyed by (column, row) with row 0 at the bottom."""
    return {(column, SIZE - 1 - line): symbol
            for line, text in enumerate(grid) for column, symbol in enumerate(text)}


def units(bit, grid=GRID):
    """Slots of one bit's units, in the order that numbers them (row by row from the bottom)."""
    return sorted((place for place, symbol in slots(grid).items() if symbol == str(bit)),
                  key=lambda place: (place[1], place[0]))


def dummies(grid=GRID):
    return sorted(place for place, symbol in slots(grid).items() if symbol == DUMMY)


def column_bits(column, grid=GRID):
    """Bits with a unit in the column, highest first, which is the order of its tracks."""
    found = {int(symbol) for (x, _), symbol in slots(grid).items() if x == column and symbol != DUMMY}
    return sorted(found, reverse=True)


def centroid(places):
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def check(grid=GRID, order=SWITCH_ORDER):
    """Raise ValueError for a plan that the netlist and the drawing cannot both follow."""
    if len(grid) != SIZE or any(len(text) != SIZE for text in grid):
        raise ValueError(f"the grid must be {SIZE} x {SIZE}")
    symbols = set("".join(grid))
    if not symbols <= {DUMMY, *map(str, range(BITS))}:
        raise ValueError(f"unknown symbols {sorted(symbols - {DUMMY, *map(str, range(BITS))})}")
    for bit in range(BITS):
        found = units(bit, grid)
        if len(found) != 2**bit:
            raise ValueError(f"bit {bit} has {len(found)} units, not {2**bit}")
        x, y = centroid(found)
        if abs(x - CENTRE) > CENTROID_TOLERANCE or abs(y - CENTRE) > CENTROID_TOLERANCE:
            raise ValueError(f"bit {bit} has its centroid at ({x:g}, {y:g})")
    for column in range(SIZE):
        if len(column_bits(column, grid)) > TRACKS_PER_COLUMN:
            raise ValueError(f"column {column} needs more than {TRACKS_PER_COLUMN} tracks")
    if sorted(order) != list(range(BITS)):
        raise ValueError("the switch order must name every bit once")
