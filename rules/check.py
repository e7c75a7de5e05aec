# ------------------------------------------------------------------------------
# rules/check.py
# Guard ring and mirror dummy rules, read from GDS
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import traceback

import klayout.db as db

from canstack import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RAILS  = ("VSS", "VDD")

RING_KIND = {"nMOS": "p", "pMOS": "n"}
RING_RAIL = {"p": "VSS", "n": "VDD"}
RING_NAME = {"p": "p+ ring", "n": "n-well ring"}


class Unjudged(Exception):
    """The file holds nothing that the rules can be applied to."""


class Device:
    """One MOS channel: its kind, gate polygon and (gate, drain, source) nets."""

    def __init__(self, kind, channel, terminals):
        self.kind = kind
        self.channel = channel
        self.terminals = terminals
        self.active = None


class Ring:
    """A closed band of tap diffusion, its holes and, for an n ring, its well."""

    def __init__(self, kind, band, net, well):
        self.kind = kind
        self.band = band
        self.holes = band.holes()
        self.net = net
        self.well = well

    def holds(self, device):
        return (db.Region(device.channel) - self.holes).is_empty()

    def covers(self, device):
        return (device.active - self.well).is_empty()


# ------------------------------------------------------------------------------
# Reading and extraction
# ------------------------------------------------------------------------------

class Cell:
    """The single top cell of a GDS, flattened, with its devices, rings and net labels."""

    def __init__(self, path):
        self.layout = _read(path)
        self.top = self.layout.top_cell()
        self.name = self.top.name
        self.dbu = self.layout.dbu
        labels = self._labels()
        self.layout.flatten(self.top.cell_index(), -1, True)
        self._extract(labels)
        self._find_devices()
        self._find_rings()

    def _index(self, name):
        return self.layout.layer(*kit.layer(name))

    def _flat(self, name):
        return db.Region(self.top.begin_shapes_rec(self._index(name)))

    def _labels(self):
        """Texts on the MetalN.text layers of the top cell itself, before flattening."""
        found = []
        for metal in METALS:
            for shape in self.top.shapes(self._index(metal + ".text")).each():
                if shape.is_text():
                    found.append((metal, shape.text_string, shape.bbox().center()))
        return found

    def _extract(self, labels):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layer = {name: l2n.make_polygon_layer(self._index(name), name)
                 for name in ["Activ", "GatPoly", "pSD", "Cont"] + METALS + VIAS}

        # diffusion split by implant, so that butted taps stay apart
        channel = layer["Activ"] & layer["GatPoly"]
        diffusion = layer["Activ"] - layer["GatPoly"]
        self.diffusion = {"n": diffusion - layer["pSD"], "p": diffusion & layer["pSD"]}
        for kind, region in self.diffusion.items():
            l2n.register(region, kind + "diffusion")
        gates = {"n": channel - layer["pSD"], "p": channel & layer["pSD"]}
        for kind, device_class in (("n", "NMOS"), ("p", "PMOS")):
            gate = gates[kind]
            l2n.register(gate, kind + "gate")
            extractor = db.DeviceExtractorMOS3Transistor(device_class)
            l2n.extract_devices(extractor, {"SD": self.diffusion[kind], "G": gate, "P": layer["GatPoly"]})

        # connectivity, contact to the top metal
        conductors = ["GatPoly", "Cont"] + METALS + VIAS
        for region in list(self.diffusion.values()) + [layer[name] for name in conductors]:
            l2n.connect(region)
        for region in list(self.diffusion.values()) + [layer["GatPoly"], layer["Metal1"]]:
            l2n.connect(layer["Cont"], region)
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            l2n.connect(layer[via], layer[lower])
            l2n.connect(layer[via], layer[upper])
        l2n.extract_netlist()

        # net names from the top cell labels
        self.names = {}
        for metal, text, point in labels:
            net = l2n.probe_net(layer[metal], point)
            if net is not None:
                self.names.setdefault(net.cluster_id, set()).add(text)
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(self.name)

    def _find_devices(self):
        activ, implant = self._flat("Activ"), self._flat("pSD")
        channel = activ & self._flat("GatPoly")
        extracted = []
        if self.circuit is not None:
            for device in self.circuit.each_device():
                centre = device.trans.disp
                point = db.Point(round(centre.x / self.dbu), round(centre.y / self.dbu))
                extracted.append((point, device))

        # one device per channel polygon, matched by its centre
        self.devices, self.stray = [], []
        actives = activ.merged()
        channels = {"nMOS": (channel - implant, "NMOS"), "pMOS": (channel & implant, "PMOS")}
        for kind, (region, device_class) in channels.items():
            for polygon in region.merged().each():
                box = polygon.bbox()
                found = [device for point, device in extracted if device.device_class().name == device_class
                         and box.contains(point) and polygon.inside(point)]
                if len(found) != 1:
                    self.stray.append(Device(kind, polygon, None))
                    continue
                terminals = tuple(found[0].net_for_terminal(name) for name in ("G", "D", "S"))
                device = Device(kind, polygon, terminals)
                device.active = actives.interacting(db.Region(polygon))
                self.devices.append(device)

    def _find_rings(self):
        activ, implant, poly = self._flat("Activ"), self._flat("pSD"), self._flat("GatPoly")
        well = self._flat("NWell").merged()
        taps = {"p": (activ & implant) - well - poly, "n": ((activ - implant) & well) - poly}
        self.rings = []
        for kind, region in taps.items():
            for polygon in region.merged().each():
                if polygon.holes() == 0:
                    continue
                band = db.Region(polygon)
                net = self.l2n.probe_net(self.diffusion[kind], _inner_point(band))
                self.rings.append(Ring(kind, band, net, well.interacting(band) if kind == "n" else None))

    # --------------------------------------------------------------------------
    # Names and places
    # --------------------------------------------------------------------------

    def labels_of(self, net):
        return self.names.get(net.cluster_id, set()) if net is not None else set()

    def net_name(self, net):
        return ",".join(sorted(self.labels_of(net))) or "unlabelled"

    def at(self, box):
        return self.point(box.center())

    def point(self, point):
        return f"({point.x * self.dbu:.2f}, {point.y * self.dbu:.2f}) um"

    def describe(self, device):
        gate, drain, source = (self.net_name(net) for net in device.terminals)
        where = self.at(device.channel.bbox())
        return f"{device.kind} at {where} (gate {gate}, drain {drain}, source {source})"

    def is_dummy(self, device):
        if any(net is None for net in device.terminals):
            return False
        if len({net.cluster_id for net in device.terminals}) != 1:
            return False
        return self.labels_of(device.terminals[0]) in ({rail} for rail in RAILS)

    def common_findings(self):
        findings = [f"{self.name}: gate at {self.at(device.channel.bbox())} forms no complete {device.kind}"
                    for device in self.stray]
        if not self.devices:
            findings.append(f"{self.name}: holds no MOS device to judge")
        return findings


def _read(path):
    if not os.path.exists(path):
        raise Unjudged("no such file")
    if not os.path.isfile(path):
        raise Unjudged("not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unjudged(f"unreadable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if not tops:
        raise Unjudged("holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unjudged(f"holds {len(tops)} top cells ({names}), not one")
    return layout


def _inner_point(region):
    """A point strictly inside REGION: the vertex mean of its first convex piece."""
    piece = next(iter(region.decompose_convex_to_region().each()))
    points = list(piece.each_point_hull())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def check_rings(path):
    """Findings of the ring rule for the GDS at PATH; an empty list is a pass."""
    try:
        cell = Cell(path)
    except Unjudged as error:
        return [f"{path}: {error}"]
    findings = cell.common_findings()
    untied = {}
    for device in cell.devices:
        kind = RING_KIND[device.kind]
        holding = [ring for ring in cell.rings if ring.holds(device)]
        right = [ring for ring in holding if ring.kind == kind]
        if not right:
            only = ""
            if holding:
                other = holding[0].kind
                only = f" (only in {'a' if other == 'p' else 'an'} {RING_NAME[other]})"
            findings.append(f"{cell.name}: {device.kind} at {cell.at(device.channel.bbox())} "
                            f"lies in no closed {RING_NAME[kind]}{only}")
            continue
        if kind == "n":
            right = [ring for ring in right if ring.covers(device)]
            if not right:
                findings.append(f"{cell.name}: pMOS at {cell.at(device.channel.bbox())} "
                                f"lies in an n-well ring whose NWell does not cover it")
                continue
        if not any(cell.labels_of(ring.net) == {RING_RAIL[ring.kind]} for ring in right):
            for ring in right:
                untied.setdefault(id(ring), [ring, 0])[1] += 1

    # an untied ring is reported once, with the devices that rely on it
    for ring, count in untied.values():
        box = ring.band.bbox()
        labels = cell.labels_of(ring.net)
        net = f"net {','.join(sorted(labels))}" if labels else "an unlabelled net"
        devices = f"{count} device{'s' if count > 1 else ''}"
        findings.append(f"{cell.name}: {RING_NAME[ring.kind]} from {cell.point(box.p1)} "
                        f"to {cell.point(box.p2)}, around {devices}, "
                        f"is on {net}, not {RING_RAIL[ring.kind]}")
    return findings


def check_dummies(path):
    """Findings of the mirror dummy rule for the GDS at PATH; an empty list is a pass."""
    try:
        cell = Cell(path)
    except Unjudged as error:
        return [f"{path}: {error}"]
    findings = cell.common_findings()
    if cell.devices and all(cell.is_dummy(device) for device in cell.devices):
        findings.append(f"{cell.name}: holds dummies only, so there is no mirror to judge")

    # rows of equal channel extent in y, bottom first, each ordered by x
    rows = {}
    for device in cell.devices:
        box = device.channel.bbox()
        rows.setdefault((box.bottom, box.top), []).append(device)
    keys = sorted(rows)
    for number, key in enumerate(keys, 1):
        row = sorted(rows[key], key=lambda device: device.channel.bbox().left)
        where = f"row {number} of {len(keys)} (y {key[0] * cell.dbu:.2f} to {key[1] * cell.dbu:.2f} um)"
        if number in (1, len(keys)):
            active = [device for device in row if not cell.is_dummy(device)]
            place = "only" if len(keys) == 1 else "lowest" if number == 1 else "highest"
            if active:
                findings.append(f"{cell.name}: {where} is the {place} row and must hold dummies only, "
                                f"but {len(active)} of its {len(row)} devices are not dummies, "
                                f"the first {cell.describe(active[0])}")
            continue
        for end, device in (("left", row[0]), ("right", row[-1])):
            if not cell.is_dummy(device):
                findings.append(f"{cell.name}: {where}, {end} end: {cell.describe(device)} is not a dummy")
    return findings


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rules.check",
                                     description="guard ring and mirror dummy rules on GDS files")
    parser.add_argument("--rings", nargs="+", action="extend", default=[], metavar="GDS",
                        help="every MOS device must lie in a closed, tied ring of its type")
    parser.add_argument("--dummies", nargs="+", action="extend", default=[], metavar="GDS",
                        help="every row must end in rail dummies, with dummy rows above and below")
    args = parser.parse_args(argv)
    if not args.rings and not args.dummies:
        parser.error("no GDS file to judge")

    findings = []
    for rule, paths in ((check_rings, args.rings), (check_dummies, args.dummies)):
        for path in paths:
            try:
                findings += rule(path)
            except Exception as error:
                # A check that stops must fail the run, so the crash is counted as a finding.
                traceback.print_exc()
                findings.append(f"{path}: check stopped ({type(error).__name__}: {error})")

    for finding in findings:
        print(f"rules: {finding}")
    if findings:
        print(f"rules: FAIL ({len(findings)} finding{'s' if len(findings) > 1 else ''})")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
