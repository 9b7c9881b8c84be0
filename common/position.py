# ------------------------------------------------------------------------------------------------------------
# position.py   Position map: P to mux selects and unit weights
# ------------------------------------------------------------------------------------------------------------
"""P = 32k + f: interval k = 0..14 between taps k and k+1, f = 0..31.

Units on the odd input: f for even k, 32 - f for odd k, so weights reverse on alternate intervals and a carry
moves one unit. MUX8E takes tap 2*ceil(k/2), MUX8O tap 2*floor(k/2) + 1.
"""

UNITS = 32
INTERVALS = 15
POSITIONS = UNITS * INTERVALS


def decode(position):
    """(even select, odd select, odd units) of position P."""
    if not 0 <= position < POSITIONS:
        raise ValueError(f"position {position} outside 0..{POSITIONS - 1}")
    interval, fine = divmod(position, UNITS)
    odd_units = fine if interval % 2 == 0 else UNITS - fine
    return (interval + 1) // 2, interval // 2, odd_units


def outputs(position):
    """Control levels as a dict of 0/1: sel_e0..2, sel_o0..2, wo0..31 (thermometer on the odd input)."""
    even, odd, odd_units = decode(position)
    levels = {f"sel_e{bit}": (even >> bit) & 1 for bit in range(3)}
    levels |= {f"sel_o{bit}": (odd >> bit) & 1 for bit in range(3)}
    levels |= {f"wo{unit}": int(unit < odd_units) for unit in range(UNITS)}
    return levels


def fills_a_side(old, new):
    """True when the step from old to new must move the select of a side that carries no unit, before its weights."""
    even_old, odd_old, units_old = decode(old)
    even_new, odd_new, _ = decode(new)
    return (even_new != even_old and units_old == UNITS) or (odd_new != odd_old and units_old == 0)


def in_force(positions):
    """The position whose codes are in force over each update, from P read at each update edge.

    The code stage writes the weights one update after P changes, and a step that fills a side waits one update
    more, for its select. The first entry is taken as in force, as the codes rest there through reset.
    """
    positions = [int(place) for place in positions]
    found = positions[:1]
    for index in range(1, len(positions)):
        late = index >= 2 and positions[index - 1] != positions[index - 2] and fills_a_side(positions[index - 2],
                                                                                              positions[index - 1])
        found.append(positions[index - 2] if late else positions[index - 1])
    return found
