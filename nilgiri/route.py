# ------------------------------------------------------------------------
# route.py  met1 and met2 wiring helpers
# ------------------------------------------------------------------------
"""Via stacks and straight met2 runs between pins.

Wires are drawn at the via pad width, so a run of any length keeps the
via enclosure rules at both ends.
"""

from nilgiri import tech

PAD_WIDTH = tech.snap(tech.VIA1_SIZE + 2 * tech.MET2_ENCLOSE_VIA1)
PAD_LENGTH = tech.snap(tech.VIA1_SIZE + 2 * tech.MET2_ENCLOSE_VIA1_END)
TRACK_PITCH = tech.snap(PAD_WIDTH + tech.MET2_SPACE)


def via1(cell, x, y, vertical=True):
    """A via1 centred on (x, y) with met1 and met2 pads."""
    half = tech.VIA1_SIZE / 2
    cell.rect(tech.VIA1, x - half, y - half, x + half, y + half)
    across, along = PAD_WIDTH / 2, PAD_LENGTH / 2
    if vertical:
        cell.rect(tech.MET2, x - across, y - along, x + across, y + along)
        cell.rect(tech.MET1, x - along, y - across, x + along, y + across)
    else:
        cell.rect(tech.MET2, x - along, y - across, x + along, y + across)
        cell.rect(tech.MET1, x - across, y - along, x + across, y + along)


def met2_path(cell, points, width=PAD_WIDTH):
    """Manhattan met2 run through points; returns the boxes drawn."""
    half = width / 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"met2 segment {(x0, y0)} to {(x1, y1)} is not Manhattan")
        boxes.append(cell.rect(tech.MET2, min(x0, x1) - half, min(y0, y1) - half,
                               max(x0, x1) + half, max(y0, y1) + half))
    return boxes
