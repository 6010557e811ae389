"""Configuration reader checks"""

import tomllib

import pytest

from nunap.errors import PostError
from nunap.parsing import ROOT, read_config


def test_included_tables_come_first():
    tables = read_config(ROOT / "signoff" / "nunap.toml")
    names = [corner["name"] for corner in tables["corner"]]
    assert names[0] == "tt" and len(names) == 5
    specs = [row["name"] for row in tables["spec"]]
    assert specs.index("gain_high") < specs.index("range_ratio_mismatch")
    assert "include" not in tables


def test_self_include_fails(tmp_path):
    config = tmp_path / "loop.toml"
    config.write_text(f'include = "{config}"\n')
    with pytest.raises(PostError, match="includes itself"):
        read_config(config)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(PostError, match="no such file"):
        read_config(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(PostError, match="not valid TOML"):
        read_config(garbled)


def test_crossing_holds_the_specification_rows():
    crossing = read_config(ROOT / "signoff" / "crossing.toml")
    locked = {row["name"]: row for row in read_config(ROOT / "signoff" / "nunap.limits.toml")["spec"]}
    driver = read_config(ROOT / "signoff" / "nunap.toml")
    outside = {corner["name"]: corner for corner in read_config(ROOT / "crossings" / "nunap.toml")["corner"]}
    print(f"{len(crossing['spec'])} rows and {len(crossing['corner'])} corner in signoff/crossing.toml")

    # Check the one corner against make crossings
    assert [corner["name"] for corner in crossing["corner"]] == ["slow_cold_fast_passives"]
    assert crossing["corner"][0] == outside["slow_cold_fast_passives"]

    # Check the rows against the specification's limits
    assert sorted(row["name"] for row in crossing["spec"]) == ["gain_high", "op1db_high"]
    for row in crossing["spec"]:
        print(f"checking {row['name']}")
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == locked[row["name"]].get(key), (row["name"], key)
        assert row["about"] and not row.get("stretch")

    # Check the benches and the core against the driver's configuration
    benches = {bench["name"]: bench for bench in driver["bench"]}
    assert sorted(bench["name"] for bench in crossing["bench"]) == ["p1db_high", "sp_high"]
    for bench in crossing["bench"]:
        print(f"checking bench {bench['name']}")
        assert bench == benches[bench["name"]]
    assert crossing["cell"] == driver["cell"]
    libraries = [tomllib.loads((ROOT / "signoff" / name).read_text())["library"] for name in ("crossing.toml", "nunap.toml")]
    assert libraries[0] == libraries[1]
