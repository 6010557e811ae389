"""Configuration reader checks"""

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
