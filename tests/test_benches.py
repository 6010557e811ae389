"""Bench deck checks"""

import re

import pytest
from support import ROOT

from nunap.parsing import read_config

KIT_CELLS = {"npn13g2", "rsil", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}
TOP_PORTS = ["rfin", "rfout", "vcc", "vss", "iref", "range"]

# The extracted netlist of a drawn cell is flat, so its inner nets join the instance names with "_".
DRAWN_CELLS = {"core"}


def read_subcircuits():
    subcircuits = {}
    for path in sorted((ROOT / "ip").glob("*.sp")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[name] = {"ports": ports, "instances": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                subcircuits[name]["instances"].append((words[0].lower(), nodes[:-1], nodes[-1]))
    return subcircuits


def flatten_npn(subcircuits, cell="nunap", prefix="xdut.", nodes=None, drawn=False):
    nodes = nodes or {port: port for port in TOP_PORTS}

    def node(name):
        return nodes.get(name, f"{prefix}{name}")

    found = {}
    for instance, connections, model in subcircuits[cell]["instances"]:
        if model == "npn13g2":
            found[instance[1:]] = (node(connections[0]), node(connections[2]))
        elif model not in KIT_CELLS:
            inner = dict(zip(subcircuits[model]["ports"], map(node, connections)))
            separator = "_" if drawn else "."
            found.update(flatten_npn(subcircuits, model, f"{prefix}{instance}{separator}", inner,
                                     drawn or model in DRAWN_CELLS))
    return found


def listed_differences(deck):
    pattern = r"(?m)^\s*let vce_(\w+) = v\(([^)]+)\) - v\(([^)]+)\)"
    found = re.findall(pattern, deck)
    return {name.lower(): (collector.lower(), emitter.lower()) for name, collector, emitter in found}


@pytest.mark.parametrize("bench", ["p1db_high", "p1db_low"])
def test_vce_list_covers_every_npn(bench):
    # Read the driver's npn13G2 devices with their collector and emitter nets
    print("flattening ip/ from nunap")
    devices = flatten_npn(read_subcircuits())
    assert len(devices) >= 17

    # Read the differences that the P1dB bench writes
    deck = (ROOT / "bench" / f"{bench}.sp").read_text()
    listed = listed_differences(deck)
    print(f"{len(devices)} devices in the driver, {len(listed)} in {bench}")

    # Compare name by name
    assert listed == devices

    # Check that every difference is written out
    written = re.search(r"(?m)^wrdata p1db\.txt (.*)$", deck)[1].split()
    assert {f"vce_{name}" for name in devices} <= set(written)


def expanded(deck):
    lines = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += expanded(deck.parent / words[1]).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


@pytest.mark.parametrize("carrier, value, freq", [("3g1", "3.1g", 3.1e9), ("6g5", "6.5g", 6.5e9), ("10g6", "10.6g", 10.6e9)])
def test_overdrive_covers_every_npn(carrier, value, freq):
    devices = flatten_npn(read_subcircuits())
    deck = expanded(ROOT / "bench" / f"overdrive_{carrier}.sp")
    listed = listed_differences(deck)
    print(f"{len(devices)} devices in the driver, {len(listed)} in overdrive_{carrier}")

    # Check every device, written out
    assert listed == devices
    written = re.search(r"(?m)^\s*wrdata overdrive\.txt (.*)$", deck)[1].split()
    assert {f"vce_{name}" for name in devices} | {"vsrc"} <= set(written)

    # Check the carrier and the step
    setting = re.findall(r"(?m)^\.param carrier_freq = (\S+)$", deck)
    assert setting == [value]
    assert re.search(r"(?m)^Vcarrier carrier 0 sin\(0 1 \{carrier_freq\}\)$", deck)
    assert re.search(r"(?m)^\.tran 2p 47n 0 2p$", deck)

    # Check that the bench's post reads the same carrier
    benches = {bench["name"]: bench for bench in read_config(ROOT / "signoff" / "nunap.toml")["bench"]}
    bench = benches[f"overdrive_{carrier}"]
    assert bench["deck"] == f"bench/overdrive_{carrier}.sp"
    carriers = re.search(r"--carriers (\S+)", bench["post"])[1]
    assert [float(value) for value in carriers.split(",")] == [freq]


def test_low_range_copy():
    high = (ROOT / "bench" / "p1db_high.sp").read_text().splitlines()
    low = (ROOT / "bench" / "p1db_low.sp").read_text().splitlines()
    changed = [(one, other) for one, other in zip(high, low) if one != other]
    print(f"{len(changed)} lines differ between the P1dB benches")

    assert len(high) == len(low)
    assert ("Vrange range_drive 0 {vdd}", "Vrange range_drive 0 0") in changed
    assert all(one.startswith("*") for one, _ in changed if not one.startswith("Vrange"))


def test_every_deck_runs_one_thread_at_the_corner_temperature():
    for deck in sorted((ROOT / "bench").glob("*.sp")):
        text = deck.read_text()
        if ".control" not in text:
            continue
        print(f"checking {deck.name}")
        assert "set num_threads=1" in text, deck.name
        assert not re.search(r"(?im)^\s*\.temp\b", text), deck.name


def test_no_node_is_named_gnd():
    # ngspice takes any node named gnd, inside a subcircuit too, for its global ground, which would
    # short the ground bond wires of the bench package
    decks = sorted((ROOT / "ip").glob("*.sp")) + sorted((ROOT / "bench").rglob("*.sp"))
    for deck in decks:
        print(f"checking {deck.relative_to(ROOT)}")
        for number, line in enumerate(deck.read_text().splitlines(), start=1):
            words = line.split("$")[0].split()
            if words and not words[0].startswith("*"):
                assert "gnd" not in [word.lower() for word in words], f"{deck.name} line {number}"


def test_every_driver_bench_sits_in_the_package():
    decks = sorted((ROOT / "bench").glob("*.sp")) + sorted((ROOT / "bench" / "model").glob("transistors_*.sp"))
    for deck in decks:
        text = deck.read_text()
        if not re.search(r"(?m)^Xdut .* nunap$", text):
            continue
        print(f"checking {deck.relative_to(ROOT)}")
        assert re.search(r"(?m)^Xbonds sup vcc vss bonds$", text), deck.name
        assert re.search(r"(?m)^Vsup sup 0 ", text), deck.name
        assert re.search(r"(?m)^Xdut \S+ \S+ vcc vss ", text), deck.name


def test_package_has_sixteen_coupled_down_bonds():
    text = (ROOT / "bench" / "fixture.sp").read_text()
    bonds = re.findall(r"(?m)^L(north|east|south|west)_(\d) vss \1_\2 0\.25n$", text)
    couplings = re.findall(r"(?m)^K(\w+)_(\d)(\d) L\1_\2 L\1_\3 (\S+)$", text)
    print(f"{len(bonds)} down-bonds and {len(couplings)} couplings")

    # Check four bonds a side, each coupled to the other three of its side
    assert len(bonds) == 16
    assert len(couplings) == 24
    for side, first, second, k in couplings:
        assert float(k) == {1: 0.28, 2: 0.16, 3: 0.11}[int(second) - int(first)], (side, first, second)

    # Check the shared path to the board and the supply pads
    assert re.search(r"(?m)^Lpaddle paddle via \{paddle_inductance\}$", text)
    assert re.search(r"(?m)^\.param paddle_inductance = 5p$", text)
    assert len(re.findall(r"(?m)^Cvcc_\d vcc vss 60f$", text)) == 2
