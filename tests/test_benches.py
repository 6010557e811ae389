"""Bench deck checks"""

import re
import shlex

import pytest
from support import ROOT

from nunap import PostError, model_bench
from nunap.drive import read_drive
from nunap.parsing import parse_value, read_config
from nunap.post import build_parser

KIT_CELLS = {"npn13g2", "rsil", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos", "diodevdd_2kv", "diodevss_2kv"}
TOP_PORTS = ["rfin", "rfout", "vcc", "vss", "iref", "range"]

# The extracted netlist of a drawn cell is flat, so its inner nets join the instance names with "_".
DRAWN_CELLS = {"core"}
P1DB_BENCHES = {
    "p1db_high": ("6.5g", "{vdd}"),
    "p1db_low": ("6.5g", "0"),
    "p1db_high_3g1": ("3.1g", "{vdd}"),
    "p1db_high_10g6": ("10.6g", "{vdd}"),
}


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


def test_vce_list_covers_every_npn():
    # Read the driver's npn13G2 devices with their collector and emitter nets
    print("flattening ip/ from nunap")
    devices = flatten_npn(read_subcircuits())
    assert len(devices) >= 17

    # Read the differences that the P1dB benches write
    deck = (ROOT / "bench" / "p1db_drive.sp").read_text()
    listed = listed_differences(deck)
    print(f"{len(devices)} devices in the driver, {len(listed)} in the P1dB drive")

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


def test_p1db_benches_differ_only_in_carrier_and_range():
    for bench, (carrier, level) in P1DB_BENCHES.items():
        print(f"checking {bench}")
        lines = [line for line in (ROOT / "bench" / f"{bench}.sp").read_text().splitlines()
                 if line.strip() and not line.startswith("*")]
        assert lines == [f".param carrier = {carrier}", ".include p1db_drive.sp", f"Vrange range_drive 0 {level}", ".end"]


def test_p1db_post_options_follow_the_drive():
    drive = read_drive()
    print(f"drive from {drive.start:g} s, {drive.hold:g} s a level, levels {drive.levels_dbm}")
    benches = {bench["name"]: bench for bench in read_config(ROOT / "signoff" / "nunap.toml")["bench"]}
    for bench, (carrier, _) in P1DB_BENCHES.items():
        options = build_parser().parse_args(shlex.split(benches[bench]["post"])[3:])
        print(f"{bench}: --freq {options.freq:g} --start {options.start:g} --hold {options.hold:g} --levels {options.levels}")
        assert bench in benches and benches[bench]["deck"] == f"bench/{bench}.sp"
        assert options.freq == pytest.approx(parse_value(carrier))
        assert options.start == pytest.approx(drive.start)
        assert options.hold == pytest.approx(drive.hold)
        assert options.levels == len(drive.levels_dbm)


def test_p1db_levels_reach_past_compression_in_small_steps():
    levels = read_drive().levels_dbm
    print(f"levels {levels}")

    # One level far below compression for the gain, then at most 2 dB apart up to -1 dBm
    assert levels[0] <= -25
    assert levels[-1] >= -1
    assert all(later - earlier <= 2.01 for earlier, later in zip(levels[1:], levels[2:]))
    assert levels[1] <= -13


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
        assert re.search(r"(?m)^Xdut \S+ \S+ vcc vss ", text), deck.name

        # Check that only the discharge body leaves the part unpowered
        powered = re.search(r"(?m)^Vsup sup 0 ", text)
        assert bool(powered) != (deck.name == "esd_body.sp"), deck.name


def test_every_pin_is_discharged_into_in_both_polarities():
    body = (ROOT / "bench" / "esd_body.sp").read_text()
    assert re.search(r"(?m)^foreach sign 1 -1$", body)
    assert re.search(r"(?m)^  alterparam polarity = \$sign$", body)
    for pin, node in {"vcc": "sup", "rfin": "rfin", "rfout": "rfout", "iref": "iref", "range": "range"}.items():
        deck = (ROOT / "bench" / f"esd_{pin}.sp").read_text()
        print(f"checking esd_{pin}.sp discharges into {node}")
        assert re.findall(r"(?m)^Bdischarge 0 (\S+) i = discharge\(\)$", deck) == [node]
        assert re.search(r"(?m)^\.include esd_body\.sp$", deck)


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


def test_model_bench_follows_the_p1db_levels():
    levels = model_bench.comparison_levels()
    print(f"model bench levels {levels}")
    assert levels == read_drive().levels_dbm
    assert levels[-1] >= -2


def test_drive_levels_read_from_a_deck(tmp_path):
    deck = tmp_path / "drive.sp"
    deck.write_text("* drive\nVenvelope envelope 0 pwl(0 0 1n 0 1.5n 0.0251785 3n 0.0251785 3.5n 0.2 5n 0.2)\n")
    drive = read_drive(deck)
    print(f"levels read from a two-level deck: {drive.levels_dbm}")
    assert drive.levels_dbm == (-28.0, -10.0)
    assert (drive.start, drive.hold, drive.ramp) == pytest.approx((1e-9, 2e-9, 0.5e-9))


@pytest.mark.parametrize("envelope, message", [
    ("0 0 1n 0 1.5n 0.02 3n 0.02 3.5n 0.2 5.5n 0.2", "level 1 of the envelope is not a ramp"),
    ("0 0 1n 0 1.5n 0.2 3n 0.2 3.5n 0.02 5n 0.02", "levels do not rise"),
    ("0 0 1n 0 1.5n 0.02 3n 0.02 3.5n 0.2 5n", "not pairs of time and value"),
    ("0 0 1n 0 1.5n 0.02 3n 0.02 3.5n 0.2x 5n 0.2", "not a number"),
])
def test_drive_that_is_not_equal_steps_fails(tmp_path, envelope, message):
    deck = tmp_path / "drive.sp"
    deck.write_text(f"* drive\nVenvelope envelope 0 pwl({envelope})\n")
    with pytest.raises(PostError, match=message):
        read_drive(deck)


def test_clamp_probe_replicates_the_clamp_rows():
    # The replica must carry the clamp's own sizes, or its current is not the clamp's
    def rows(path, prefix):
        found = re.findall(rf"(?m)^{prefix}_\d \S+ \S+ \S+ \S+ sg13_hv_nmos (.*?)(?: \$.*)?$", path.read_text())
        return sorted(found)

    clamp = rows(ROOT / "ip" / "rail_clamp.sp", "XMclamp")
    replica = rows(ROOT / "bench" / "clamp_probe.sp", "XMreplica")
    print(f"clamp rows {clamp}, replica rows {replica}")
    assert len(clamp) == 2 and replica == clamp
