# ------------------------------------------------------------------------
# routed.py  device rows joined by the met1 and met2 router
# ------------------------------------------------------------------------
"""Device rows joined by the router, for the primitives configuration.

Every device is a tapped nfet, so its body is tied to the substrate in
place and all bodies and sources form the one net VSS.
"""

from nilgiri import device, route, tech
from nilgiri.cell import new_cell, new_layout

SIZE = (2.0, 0.35, 2)
DEVICE_GAP = 1.0


# ------------------------------------------------------------------------
# Builders
# ------------------------------------------------------------------------
def device_row(name, drains, gates, flipped=(), margin=route.MARGIN_TRACKS):
    """Tapped nfets in a row; device k has its drain on drains[k] and its gate on gates[k].

    Devices whose index is in flipped are mirrored about the row's axis.
    Returns the top Cell with its nets routed, pins on met1 and netlist.
    """
    layout = new_layout()
    top = new_cell(layout, name)
    width, length, fingers = SIZE
    placed = []
    x = 0.0
    for index in range(len(drains)):
        fet = device.nfet(width, length, fingers, tap=True, layout=layout, name=f"{name}_m{index}")
        top.place(fet, x, 0.0, mirror_x=index in flipped)
        placed.append(fet)
        x = tech.snap(x + fet.bbox().width() + DEVICE_GAP)

    # nets
    nets = {net: [route.pin_terminal(top, placed[index], "D")] for index, net in enumerate(drains)}
    for index, net in enumerate(gates):
        nets[net].append(route.pin_terminal(top, placed[index], "G"))
    nets["VSS"] = [route.pin_terminal(top, fet, pin) for fet in placed for pin in ("S", "B")]
    top.routes = route.route(top, nets, route.default_area(top, margin))

    # pins and netlist
    for index, net in enumerate(drains):
        top.pin(net, tech.MET1, nets[net][0].box)
    top.pin("VSS", tech.MET1, nets["VSS"][1].box)
    top.ports = drains + ["VSS"]
    top.devices = [device.spice_line(f"M{index}", "nfet", drain, gates[index], "VSS", "VSS",
                                     width, length, fingers)
                   for index, drain in enumerate(drains)]
    return top


def routed_pair(name):
    """Cross-coupled pair: A joins M0's drain to M1's gate and X crosses it back.

    M1 is flipped, so its gate lies below its drain and the shortest ways of
    A and X cross.
    """
    return device_row(name, ["A", "X"], ["X", "A"], flipped=(1,))


def routed_row(name, count=6, shift=2, margin=8):
    """count devices, each gate on the drain net shift places to the left."""
    drains = [f"N{index}" for index in range(count)]
    gates = [f"N{(index - shift) % count}" for index in range(count)]
    return device_row(name, drains, gates, margin=margin)


# ------------------------------------------------------------------------
# Sample list
# ------------------------------------------------------------------------
SAMPLES = {
    "routed_pair": routed_pair,
    "routed_row6": routed_row,
}
