import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from protrace import array

# twin nets must see each third net within the larger of these
RELATIVE = 0.10
FLOOR_FF = 0.5

# float noise allowed on top of the limit, far below the extraction's last digit
NOISE_FF = 1e-9

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)f?", re.IGNORECASE)

# drain and source area and perimeter follow a unit's neighbours, not its size
PLACE_PARAMETERS = {"ad", "as", "pd", "ps"}


class CouplingError(Exception):
    pass


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise CouplingError(f"value {text!r} is not a capacitance")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


@dataclass
class Extraction:
    """one flat subcircuit: its nets by lower-case name, its devices as (nets, model and size),
    and the coupling of every unordered pair of nets in fF"""

    cell: str
    nets: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    coupling: dict = field(default_factory=dict)

    def net(self, name):
        """the netlist's own spelling of a net; SPICE names ignore case"""
        found = self.nets.get(name.lower())
        if found is None:
            raise CouplingError(f"{self.cell}: net {name} is not in the extracted netlist")
        return found

    def between(self, first, second):
        return self.coupling.get(frozenset((self.net(first), self.net(second))), 0.0)


def _cards(text):
    """cards with their line numbers, continuation lines joined and comments dropped"""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise CouplingError(f"line {number}: continuation without a card")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
            continue
        cards.append((number, line))
    return cards


def _terminals(words):
    """the nets of a device card: the words after its name up to the last word that is not a
    parameter, which is the model or the value"""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return words[1:plain[-1]]


def parse(text, source="netlist"):
    cards = _cards(text)
    headers = [(number, line) for number, line in cards if line.lower().startswith(".subckt")]
    ends = [number for number, line in cards if line.lower().startswith(".ends")]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0][0]:
        raise CouplingError(f"{source}: a flat netlist holds one subcircuit and its .ends")
    start, header = headers[0][0], headers[0][1].split()
    if len(header) < 2:
        raise CouplingError(f"{source} line {start}: the subcircuit has no name")
    extraction = Extraction(header[1])

    def add(name, number):
        known = extraction.nets.setdefault(name.lower(), name)
        if known != name:
            raise CouplingError(f"{source} line {number}: nets {known} and {name} differ only in case")
        return name

    for name in header[2:]:
        add(name, start)
    wires = []
    for number, line in cards:
        if number in (start, ends[0]):
            continue
        if not start < number < ends[0]:
            raise CouplingError(f"{source} line {number}: card outside the subcircuit: {line}")
        words = line.split()
        if words[0][0].upper() == "C":
            if len(words) != 4:
                raise CouplingError(f"{source} line {number}: a capacitor card is NAME NET NET VALUE: {line}")
            try:
                value = farads(words[3])
            except CouplingError as error:
                raise CouplingError(f"{source} line {number}: {error}") from None
            if value < 0:
                raise CouplingError(f"{source} line {number}: negative capacitance: {line}")
            first, second = add(words[1], number), add(words[2], number)
            if first != second:
                key = frozenset((first, second))
                extraction.coupling[key] = extraction.coupling.get(key, 0.0) + value * 1e15
        elif words[0][:2].lower() == "rw" and len(words) == 4:
            wires.append((add(words[1], number), add(words[2], number)))
        elif len(words) >= 3 and not words[0].startswith("."):
            nets = tuple(add(name, number) for name in _terminals(words))
            size = [word for word in words[1 + len(nets):] if word.partition("=")[0].lower() not in PLACE_PARAMETERS]
            extraction.devices.append((nets, " ".join(size)))
        else:
            raise CouplingError(f"{source} line {number}: card not understood: {line}")
    return _joined(extraction, wires, set(header[2:]))


def _joined(extraction, wires, ports):
    """one net for the nodes that wire resistors (Rw cards) join: an extraction with wire
    resistance splits each net into nodes named NET__label..., and the coupling sits on those"""
    if not wires:
        return extraction
    group = {}

    def root(name):
        while group.setdefault(name, name) != name:
            name = group[name]
        return name

    for first, second in wires:
        group[root(first)] = root(second)
    members = {}
    for name in extraction.nets.values():
        members.setdefault(root(name), []).append(name)
    rename = {}
    for names in members.values():
        plain = sorted({name.split("__")[0] for name in names}, key=str.lower)
        if len({name.lower() for name in plain}) > 1:
            raise CouplingError(f"{extraction.cell}: wire resistors join nets {', '.join(plain)}")
        port = [name for name in names if name in ports]
        rename.update({name: (port or plain)[0] for name in names})
    joined = Extraction(extraction.cell)
    for name in rename.values():
        joined.nets.setdefault(name.lower(), name)
    joined.devices = [(tuple(rename[net] for net in nets), size) for nets, size in extraction.devices]
    for key, value in extraction.coupling.items():
        first, second = (rename[net] for net in key) if len(key) == 2 else (rename[next(iter(key))],) * 2
        if first != second:
            pair = frozenset((first, second))
            joined.coupling[pair] = joined.coupling.get(pair, 0.0) + value
    return joined


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"extracted netlist {path} is missing")
    extraction = parse(path.read_text(), str(path))
    if not extraction.coupling:
        raise CouplingError(f"{path}: no capacitor between two nets")
    return extraction


# twins and their images

def cell_twins(params):
    """pairs of twin nets of a cell; an array derives them from its groups, the others declare them"""
    if hasattr(params, "array"):
        return array.twins(params.array())
    groups = getattr(params, "twins", None) or array.twin_groups(params.matched)
    return [pair for nets in groups for pair in zip(nets[0::2], nets[1::2])]


def images(extraction, twins):
    """net -> its mirror image, in the netlist's spelling: twins swap, and so do the nets that
    take the same place on devices of one model and size that hang on twins the same way (the
    inputs of a pair, the cascode drains of a mirror, the middle of two resistor strings); a
    net with no image is left out and maps to itself"""
    image = {}
    queue = []
    for pair in twins:
        first, second = (extraction.net(net) for net in pair)
        image[first], image[second] = second, first
        queue.append(first)
    while queue:
        net = queue.pop()
        for nets, size in extraction.devices:
            for place in [index for index, name in enumerate(nets) if name == net]:
                for other, other_size in extraction.devices:
                    if other_size != size or len(other) != len(nets) or other[place] != image[net]:
                        continue
                    swapped = [(one, two) for one, two in zip(nets, other) if one != two]
                    if all(image.get(one, two) == two and image.get(two, one) == one for one, two in swapped):
                        for one, two in swapped:
                            if one not in image:
                                image[one], image[two] = two, one
                                queue.append(one)
    return image


def compare_block(extraction, params):
    """each twin pair of a block on its own, with the images that pair gives"""
    found = []
    for pair in params.twins:
        found += compare(extraction, [pair], block_images(extraction, params, [pair]))
    return found


def block_images(extraction, params, twins):
    """the images of a block: those its devices give, and those of every part that holds a twin
    pair of the block, where that part mirrors its own tracks about the pair (the cascode drains
    beside the fold nodes in mirror_bias_p)"""
    image = images(extraction, twins)
    for part in getattr(params, "parts", {}).values():
        if not hasattr(part, "array"):
            continue
        ports = set(part.ports)
        if not any(set(pair) <= ports for pair in twins):
            continue
        for net, other in array.images(part.array()).items():
            first, second = (extraction.nets.get(name.lower()) for name in (net, other))
            if first and second and first not in image and second not in image:
                image[first], image[second] = second, first
    return image


# comparison

@dataclass(frozen=True)
class Comparison:
    """C(A, N) against C(B, N'), N' the image of N"""

    pair: tuple
    nets: tuple
    values: tuple

    @property
    def limit(self):
        return max(RELATIVE * max(self.values), FLOOR_FF)

    @property
    def passed(self):
        return abs(self.values[0] - self.values[1]) <= self.limit + NOISE_FF

    @property
    def message(self):
        (first, second), (net, image) = self.pair, self.nets
        verdict = "pass" if self.passed else "MISS"
        return (f"{first}-{net} {self.values[0]:.2f} fF, {second}-{image} {self.values[1]:.2f} fF: {verdict}"
                f" (differ by {abs(self.values[0] - self.values[1]):.2f}, limit {self.limit:.2f})")


def compare(extraction, twins, image=None):
    """every twin pair against every third net that couples to either of them; each pair of
    couplings is listed once, however many twin pairs reach it. image defaults to the one the
    netlist's devices give"""
    if image is None:
        image = images(extraction, twins)
    found, seen = [], set()
    for pair in twins:
        first, second = (extraction.net(net) for net in pair)
        for net in extraction.nets.values():
            if net in (first, second):
                continue
            mirrored = image.get(net, net)
            values = (extraction.between(first, net), extraction.between(second, mirrored))
            key = frozenset((frozenset((first, net)), frozenset((second, mirrored))))
            if key in seen or values == (0.0, 0.0):
                continue
            seen.add(key)
            found.append(Comparison((first, second), (net, mirrored), values))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the coupling of twin nets in an extracted netlist")
    parser.add_argument("--netlist", required=True, help="flat netlist written by signoff extract")
    parser.add_argument("--twins", required=True, action="append", help="A,B; once for each twin pair")
    arguments = parser.parse_args(argv)

    twins = [tuple(item.split(",")) for item in arguments.twins]
    if any(len(pair) != 2 for pair in twins):
        print(f"coupling FAILED: twins are given as A,B, not {' '.join(arguments.twins)}")
        return 1
    try:
        found = compare(read(arguments.netlist), twins)
    except CouplingError as error:
        print(f"coupling FAILED: {error}")
        return 1
    for item in found:
        print(item.message)
    misses = [item for item in found if not item.passed]
    print(f"coupling: {len(found) - len(misses)} of {len(found)} within {RELATIVE:.0%} or {FLOOR_FF} fF")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
