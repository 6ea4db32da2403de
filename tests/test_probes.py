import itertools
import os
import re
import tomllib

import klayout.db as db
import pytest

from zebrabias.errors import ZebrabiasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "zebrabias.toml")
EXPLAIN = os.path.join(ROOT, "benches", "explain.toml")
VIEWS = os.path.join(ROOT, "views", "spice")
CASES = os.path.join(ROOT, "tests", "cases", "probes")
GDS = os.path.join(ROOT, "build", "gds", "biasgen.gds")

# inner nets that the layout labels in its top cell, besides the ports
LABELLED = {"biasgen": ("ng", "pg", "vcn", "vcp", "sug", "mdac1_d")}
LABEL_LAYERS = ((8, 25), (10, 25), (30, 25), (50, 25), (67, 25))

# nodes of an element line by its first letter (x lines are read apart)
NODE_COUNT = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "k": 0, "l": 2,
              "m": 4, "q": 3, "r": 2, "s": 4, "v": 2, "w": 2}

PROBE = re.compile(r"(?<![\w.$&@])([vi])\s*\(", re.IGNORECASE)
INSIDE = re.compile(r"\s*([\w.$]+)\s*(?:,\s*([\w.$]+)\s*)?\)")
DEVICE = re.compile(r"@([\w.$]+)\[(\w+)\]")
INITIAL = re.compile(r"v\(\s*[\w.]+\s*\)\s*=\s*(?:\{[^{}]*\}|[^\s{}]+)", re.IGNORECASE)
VARIABLE = re.compile(r"\$(\w+)")


class Deck:
    def __init__(self, path, cell, dut, ports, elements, nodes, probes):
        self.path = path
        self.cell = cell
        self.dut = dut
        self.ports = ports
        self.elements = elements
        self.nodes = nodes
        self.probes = probes

    def inner_nets(self):
        """Nets inside the DUT that the deck probes, ports left out."""
        prefix = self.dut + "."
        return {name[len(prefix):] for kind, name, _, _ in self.probes
                if kind == "node" and name.startswith(prefix) and name[len(prefix):] not in self.ports}


def lines_of(path):
    """(line number, text) of every statement after the title, continuations joined, comments dropped."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ZebrabiasError(f"cannot read deck {path}: {error.strerror}") from None

    statements = []
    for number, line in enumerate(text.splitlines()[1:], start=2):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ZebrabiasError(f"{path}:{number}: a continuation line with no statement before it")
            start, previous = statements[-1]
            statements[-1] = (start, previous + " " + stripped[1:].strip())
            continue
        statements.append((number, stripped))
    if not statements:
        raise ZebrabiasError(f"{path} holds no statement after its title")
    return statements


def ports_of(cell):
    path = os.path.join(VIEWS, f"{cell}.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ZebrabiasError(f"cannot read the netlist of {cell}, {path}: {error.strerror}") from None
    text = re.sub(r"\n\s*\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise ZebrabiasError(f"{path} has no .subckt {cell} line")
    return [word.lower() for word in match.group(1).split() if "=" not in word]


def instance(words):
    """Nodes and subcircuit of an X line."""
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise ZebrabiasError(f"cannot read the instance line '{' '.join(words)}'")
    return words[1:end - 1], words[end - 1]


def expand(name, loops, where):
    """Every name that a probe with $variables of foreach loops stands for."""
    variables = VARIABLE.findall(name)
    if not variables:
        return [name]
    unset = [variable for variable in variables if variable not in loops]
    if unset:
        raise ZebrabiasError(f"{where}: cannot read the probe name '{name}', no foreach sets ${unset[0]}")
    names = []
    for values in itertools.product(*(loops[variable] for variable in variables)):
        expanded = name
        for variable, value in zip(variables, values):
            expanded = expanded.replace(f"${variable}", value, 1)
        names.append(expanded)
    return names


def probes_in(line, loops, where):
    """(kind, name, text) of every v(), i() and @ probe on the line."""
    found = []
    for match in PROBE.finditer(line):
        inside = INSIDE.match(line, match.end())
        if not inside:
            raise ZebrabiasError(f"{where}: cannot read the probe at '{line[match.start():match.start() + 40]}'")
        text = line[match.start():inside.end()]
        kind = "node" if match.group(1).lower() == "v" else "element"
        if kind == "element" and inside.group(2):
            raise ZebrabiasError(f"{where}: cannot read the current probe '{text}'")
        for name in filter(None, inside.groups()):
            found += [(kind, expanded, text) for expanded in expand(name.lower(), loops, where)]

    for position in (k for k, character in enumerate(line) if character == "@"):
        device = DEVICE.match(line, position)
        if not device:
            raise ZebrabiasError(f"{where}: cannot read the device probe at '{line[position:position + 40]}'")
        found += [("device", name, device.group(0)) for name in expand(device.group(1).lower(), loops, where)]
    return found


def read_deck(path):
    statements = lines_of(path)
    control = False
    loops = {}
    elements, nodes, duts = set(), {"0"}, []
    netlist_lines, control_lines = [], []

    # elements, nodes and the cell under test
    for number, line in statements:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            control_lines.append((number, line))
            if word == "foreach":
                words = line.split()
                if len(words) < 3:
                    raise ZebrabiasError(f"{path}:{number}: cannot read the foreach line")
                loops[words[1]] = words[2:]
        else:
            netlist_lines.append((number, line))
            if word.startswith("."):
                continue
            words = line.lower().split()
            letter = word[0]
            if letter == "x":
                pins, subckt = instance(words)
                if os.path.exists(os.path.join(VIEWS, f"{subckt}.spice")):
                    duts.append((word, subckt, pins, number))
                    continue
            elif letter in NODE_COUNT:
                pins = words[1:1 + NODE_COUNT[letter]]
                if len(pins) < NODE_COUNT[letter]:
                    raise ZebrabiasError(f"{path}:{number}: cannot read the nodes of '{line}'")
            else:
                raise ZebrabiasError(f"{path}:{number}: cannot read the element '{word}'")
            elements.add(word)
            nodes.update(pins)

    if len(duts) != 1:
        found = ", ".join(f"{name} ({cell})" for name, cell, _, _ in duts) or "none"
        raise ZebrabiasError(f"{path}: needs exactly one instance of a cell of views/spice, found {found}")
    dut, cell, pins, number = duts[0]
    ports = ports_of(cell)
    if len(pins) != len(ports):
        raise ZebrabiasError(f"{path}:{number}: {dut} has {len(pins)} nodes for the {len(ports)} ports of {cell}")
    nodes.update(pins)

    # probes, initial values and the elements that commands name
    probes = []
    for number, line in netlist_lines + control_lines:
        where = f"{path}:{number}"
        words = line.split()
        command = words[0].lower().lstrip(".")
        if command == "echo":
            continue
        if command in ("ic", "nodeset") and INITIAL.sub("", " ".join(words[1:])).strip():
            raise ZebrabiasError(f"{where}: cannot read every entry of '{line}'")
        probes += [(kind, name, text, number) for kind, name, text in probes_in(line, loops, where)]
        if command == "save":
            for word in words[1:]:
                if word.lower() != "all" and not re.search(r"[(),@]", word):
                    probes += [("node", name, word, number) for name in expand(word.lower(), loops, where)]
        elif command == "alter" and len(words) > 1 and not words[1].startswith("@"):
            probes += [("element", name, words[1], number) for name in expand(words[1].lower(), loops, where)]
        elif command == "dc" and len(words) > 1:
            for word in words[1::4]:
                probes += [("element", name, word, number) for name in expand(word.lower(), loops, where)]
    return Deck(path, cell, dut, ports, elements, nodes, probes)


def refusals(deck, labelled):
    """What the deck probes that the extracted netlist may not hold."""
    prefix = deck.dut + "."
    refused = []
    for kind, name, text, number in deck.probes:
        where = f"{os.path.relpath(deck.path, ROOT)}:{number}: {text}"
        if kind == "device":
            path = name.split(".")
            if deck.dut in path:
                refused.append(f"{where} probes a device of {deck.cell}, which the extraction renumbers")
            elif path[0] not in deck.elements and not (len(path) > 1 and path[1] in deck.elements):
                refused.append(f"{where} probes no element of the deck")
        elif name.startswith(prefix):
            inner = name[len(prefix):]
            if kind == "element":
                refused.append(f"{where} probes element {inner} of {deck.cell}, which the extraction renumbers")
            elif inner not in deck.ports and inner not in labelled:
                refused.append(f"{where} probes net {inner} of {deck.cell}, neither a port nor labelled")
        elif kind == "element" and name not in deck.elements:
            refused.append(f"{where} names no element of the deck")
        elif kind == "node" and name not in deck.nodes:
            refused.append(f"{where} names no node of the deck")
    return refused


def labelled_nets(deck):
    if deck.cell not in LABELLED:
        raise ZebrabiasError(f"{deck.path}: no labelled nets are known for {deck.cell}")
    return LABELLED[deck.cell]


def load(config):
    try:
        with open(config, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ZebrabiasError(f"cannot read {config}: {error.strerror}") from None


def listed_decks(config):
    """Deck paths of the [[bench]] entries of config and of the file it includes."""
    data = load(config)
    benches = list(data.get("bench", []))
    if "include" in data:
        benches += load(os.path.join(ROOT, data["include"])).get("bench", [])
    decks = []
    for bench in benches:
        if "deck" not in bench:
            raise ZebrabiasError(f"bench {bench.get('name')} of {config} has no deck whose probes can be read")
        decks.append(os.path.join(ROOT, bench["deck"]))
    return decks


def top_labels(path, cell_name):
    """Text of every label on a label layer of the top cell cell_name, lower case."""
    if not os.path.exists(path):
        raise ZebrabiasError(f"no layout {path}")
    layout = db.Layout()
    layout.read(path)
    if cell_name not in [cell.name for cell in layout.top_cells()]:
        raise ZebrabiasError(f"{path} has no top cell {cell_name}")
    cell = layout.cell(cell_name)
    labels = set()
    for layer, datatype in LABEL_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.lower())
    return labels


def case(name):
    return os.path.join(CASES, name)


# Signed-off decks

def test_signed_off_decks_probe_only_ports_bench_and_labelled_nets():
    decks = [read_deck(path) for path in listed_decks(CONFIG)]
    assert decks and all(deck.probes for deck in decks)
    refused = [line for deck in decks for line in refusals(deck, labelled_nets(deck))]
    assert not refused, "\n".join(refused)


def test_explain_decks_would_be_refused():
    decks = listed_decks(EXPLAIN)
    signed_off = set(listed_decks(CONFIG))
    own = [path for path in decks if path not in signed_off]
    assert own
    for path in own:
        deck = read_deck(path)
        refused = refusals(deck, labelled_nets(deck))
        assert refused and all("renumbers" in line for line in refused), refused


def test_probed_inner_nets_are_labelled_in_layout():
    if not os.path.exists(GDS):
        pytest.skip(f"{os.path.relpath(GDS, ROOT)} is missing, so its labels cannot be read")
    labels = top_labels(GDS, "biasgen")
    probed = {net for path in listed_decks(CONFIG) for net in read_deck(path).inner_nets()}
    assert probed
    assert not probed - labels, f"probed but not labelled in {GDS}: {sorted(probed - labels)}"
    promised = set(LABELLED["biasgen"])
    assert not promised - labels, f"not labelled in {GDS}: {sorted(promised - labels)}"


# The probe reader

def test_reader_finds_every_kind_of_probe():
    deck = read_deck(case("every_kind.sp"))
    assert deck.dut == "xdut" and deck.cell == "biasgen"
    assert {(kind, name) for kind, name, _, _ in deck.probes} == {
        ("node", "xdut.ng"), ("node", "xdut.pg"), ("node", "xdut.sug"), ("node", "xdut.vcn"),
        ("node", "xdut.mdac1_d"), ("node", "xdut.vcp"), ("node", "xdut.vdd"), ("node", "xdut.vss"), ("node", "vdd"),
        ("node", "n2"), ("node", "code"), ("element", "vm1"), ("element", "vm2"), ("element", "vm3"),
        ("element", "vsup"), ("element", "vcode"),
    }
    assert refusals(deck, LABELLED["biasgen"]) == []
    assert deck.inner_nets() == {"ng", "pg", "sug", "vcn", "mdac1_d", "vcp"}


@pytest.mark.parametrize("name, line, says", [
    ("device_probe.sp", 17, "@n.xdut.xc2.nsg13_hv_nmos[ids] probes a device of biasgen"),
    ("unknown_net.sp", 17, "v(xdut.unknown) probes net unknown of biasgen, neither a port nor labelled"),
    ("inner_nodeset.sp", 14, "v(xdut.xcore.d0) probes net xcore.d0 of biasgen"),
    ("inner_current.sp", 17, "i(xdut.vsense) probes element vsense of biasgen"),
    ("unknown_bench_node.sp", 17, "n7 names no node of the deck"),
])
def test_reader_refuses(name, line, says):
    refused = refusals(read_deck(case(name)), LABELLED["biasgen"])
    assert len(refused) == 1 and refused[0].startswith(f"tests/cases/probes/{name}:{line}: {says}"), refused


@pytest.mark.parametrize("name, says", [
    ("unclosed_probe.sp", r"unclosed_probe.sp:17: cannot read the probe at 'v\(xdut.ng \* 2"),
    ("device_without_parameter.sp", r"device_without_parameter.sp:17: cannot read the device probe"),
    ("garbled_nodeset.sp", r"garbled_nodeset.sp:14: cannot read every entry"),
    ("unset_variable.sp", r"unset_variable.sp:17: cannot read the probe name 'vm\$leg', no foreach sets \$leg"),
    ("two_duts.sp", r"two_duts.sp: needs exactly one instance of a cell of views/spice, found xdut \(biasgen\), "
                    r"xspare \(biasgen\)"),
    ("short_dut.sp", r"short_dut.sp:12: xdut has 11 nodes for the 12 ports of biasgen"),
])
def test_reader_fails_on_unreadable_deck(name, says):
    with pytest.raises(ZebrabiasError, match=says):
        read_deck(case(name))


def test_reader_fails_on_missing_deck():
    with pytest.raises(ZebrabiasError, match="cannot read deck .*nokit_bench.sp: No such file"):
        read_deck(case("nokit_bench.sp"))


def test_missing_config_fails():
    with pytest.raises(ZebrabiasError, match="cannot read .*nokit.toml"):
        listed_decks(case("nokit.toml"))


def test_bench_without_deck_fails(tmp_path):
    config = tmp_path / "command.toml"
    config.write_text('[[bench]]\nname = "fft"\ncommand = "python3 benches/fft.py"\ncell = "biasgen"\n')
    with pytest.raises(ZebrabiasError, match="bench fft .* has no deck"):
        listed_decks(str(config))


# The label reader

def test_labels_come_from_top_cell_label_layers(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("biasgen")
    inner = layout.create_cell("biasgen_core")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    top.shapes(layout.layer(8, 25)).insert(db.Text("ng", db.Trans(0, 0)))
    top.shapes(layout.layer(67, 25)).insert(db.Text("VCN", db.Trans(10, 0)))
    top.shapes(layout.layer(8, 0)).insert(db.Text("pg", db.Trans(20, 0)))
    inner.shapes(layout.layer(8, 25)).insert(db.Text("sug", db.Trans(30, 0)))
    path = str(tmp_path / "biasgen.gds")
    layout.write(path)

    assert top_labels(path, "biasgen") == {"ng", "vcn"}
    with pytest.raises(ZebrabiasError, match="no top cell fcota"):
        top_labels(path, "fcota")
    with pytest.raises(ZebrabiasError, match="no layout"):
        top_labels(str(tmp_path / "nokit.gds"), "biasgen")
