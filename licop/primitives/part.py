# ----------------------------------------------------------------------------
# part.py   what a ring-less primitive leaves in its canvas
# ----------------------------------------------------------------------------
"""Ports, diffusions and extent of a primitive drawn into a caller's canvas.

A block places its own guard ring around a set of parts and routes their
ports. Every box is in the coordinates of the canvas that the part was drawn
into.
"""

from dataclasses import dataclass, field

from licop.draw import DrawError


@dataclass
class Device:
    """One drawn device, for the part's netlist.

    nodes are drain, gate and source of a MOS device, anode and cathode of a
    diode, or the two ends of a resistor. None stands for the body, which
    the ring or well around the part decides. box is the channel, the diode
    island or the resistor body, and terminals holds the diffusion of the
    drain and of the source.
    """
    name: str
    model: str
    nodes: tuple
    box: tuple
    terminals: tuple = ()


@dataclass
class Part:
    ports: dict = field(default_factory=dict)     # net: [(layer, box)]
    diffs: list = field(default_factory=list)     # ("n" or "p", box)
    extent: tuple = None                          # poly, licon and li
    wells: list = field(default_factory=list)     # n-well boxes
    pads: dict = field(default_factory=dict)      # net: [(window, avoid)]
    devices: list = field(default_factory=list)   # Device

    def add_port(self, net, layer, box):
        self.ports.setdefault(net, []).append((layer, box))

    def port(self, net, layer=None):
        """First box of a net, on one layer if asked."""
        for port_layer, box in self.ports.get(net, []):
            if layer is None or port_layer == layer:
                return box
        where = f" on {layer}" if layer else ""
        raise DrawError(f"the part has no port {net}{where}; it has {', '.join(self.ports)}")

    def add_pad(self, net, window, avoid=None):
        """Where a met1 pad of the net may hold its mcons, and what it must
        grow away from."""
        self.pads.setdefault(net, []).append((window, avoid))

    def add_device(self, name, model, nodes, box, terminals=()):
        if any(device.name == name for device in self.devices):
            raise DrawError(f"the part already holds a device named {name}")
        self.devices.append(Device(name, model, tuple(nodes), box, tuple(terminals)))

    def pad(self, net):
        """Window and keep-away box of the net's first pad, or its first port."""
        if self.pads.get(net):
            return self.pads[net][0]
        return self.port(net), None

    def boxes(self, net):
        return [box for _, box in self.ports.get(net, [])]

    def exported(self, frame):
        """The same part in the coordinates of the frame's parent."""
        return Part(
            ports={net: [(layer, frame.box_out(box)) for layer, box in boxes]
                   for net, boxes in self.ports.items()},
            diffs=[(kind, frame.box_out(box)) for kind, box in self.diffs],
            extent=frame.box_out(self.extent) if self.extent else None,
            wells=[frame.box_out(box) for box in self.wells],
            pads={net: [(frame.box_out(window), frame.box_out(avoid) if avoid else None)
                        for window, avoid in pads]
                  for net, pads in self.pads.items()},
            devices=[Device(device.name, device.model, device.nodes, frame.box_out(device.box),
                            tuple(frame.box_out(box) for box in device.terminals))
                     for device in self.devices],
        )


def union(boxes):
    """Smallest box holding every box."""
    boxes = [box for box in boxes if box is not None]
    if not boxes:
        raise DrawError("no boxes to join")
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))
