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
