# ----------------------------------------------------------------------------
# fingers.py    finger count that the layout draws for a width
# ----------------------------------------------------------------------------
"""The layout cuts a device into fingers of at most 4 um on its 5 nm grid.

The kit's models are binned by finger width, so the netlist generators state
this count as nf, and layout/floorplan.py refuses a netlist that differs.
"""

FINGER_MAX_NM = 4000
GRID_NM = 5


def fingers(width):
    """Finger count for a width in um."""
    width_nm = round(width * 1000)
    count = max(1, -(-width_nm // FINGER_MAX_NM))
    while (width_nm // count) % GRID_NM or width_nm % count:
        count += 1
    return count
