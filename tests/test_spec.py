# Sizing specification tests

import os
import tomllib

import pytest

from milliamp_sizer import spec
from milliamp_sizer.spec import SpecError

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "ota_fc.toml"
LIMITS = ROOT / "signoff" / "ota_fc.limits.toml"
LIMITS_LINE = 'limits = "../signoff/ota_fc.limits.toml"'


def test_default_spec_reads_the_locked_limits():
    print("reading specs/ota_fc.toml")
    specification = spec.read_spec(DEFAULT)
    assert [corner.name for corner in specification.corners] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert specification.rows["ugf"].minimum == 20
    assert specification.rows["input_noise"].maximum == 25
    assert {corner.vicm for corner in specification.corners} == {0.3}
    assert specification.corners[1].pair == "ss125"
    assert specification.roles["sink"].device == "nfet_01v8_lvt"


def copy_without(tmp_path, text, old, new=""):
    """Write text with old replaced, its limits path still reaching the locked limits from tmp_path."""
    path = tmp_path / "ota_fc.toml"
    assert old in text
    reaching = f'limits = "{os.path.relpath(LIMITS, tmp_path)}"'
    path.write_text(text.replace(old, new).replace(LIMITS_LINE, reaching))
    return path


@pytest.mark.parametrize("old, new, message", [
    (LIMITS_LINE + "\n", "", "lacks the key limits"),
    (LIMITS_LINE, 'limits = "../signoff/none.limits.toml"', "does not exist"),
    ("[budget]\n", "", "lacks the section \\[budget\\]"),
    ("current = 247.981e-6", "current = -1", "budget.current must be positive"),
    ("current = 247.981e-6", 'current = "lots"', "budget.current must be a number"),
    ("l_um = 3.0\nid_per_w = 0.52", "id_per_w = 0.52", "roles.sink lacks the key l_um"),
    ('device = "nfet_01v8_lvt"\nl_um = 3.0\nid_per_w = 0.52', 'device = "nokit_fd_pr__nfet_01v8"\nl_um = 3.0\nid_per_w = 0.52',
     "roles.sink.device: unknown device nokit_fd_pr__nfet_01v8"),
    ("fold_ratio = 1.2", "fold_ratio = 1.0", "fold_ratio must exceed 1"),
    ("[roles.source]", "[roles.spare]\ndevice = \"nfet_01v8\"\n[roles.source]", "unknown roles spare"),
    ("extra_capacitance = 2.0648e-12\n", "", "topology lacks the key ugf_aim"),
    ("extra_capacitance = 2.0648e-12", "extra_capacitance = -1e-13", "extra_capacitance must not be negative"),
    ('cascode_bias = "diode"', 'cascode_bias = "cascoded"', "cascode_bias must be one of diode, replica"),
    ("source_margin = 0.0293", "source_margin = 0", "topology.source_margin must be positive"),
    ("core_ratio = 4\n", "", "bias lacks the key core_ratio"),
    ("nd_share = 4.0", "nd_share = 0", "bias.nd_share must be positive"),
    ("nd_share = 4.0", 'nd_share = "four"', "bias.nd_share must be a number"),
    ("[startup]\n", "", "lacks the section \\[startup\\]"),
    ("pullup_stack = 4", "pullup_stack = 2.5", "pullup_stack must be a whole number"),
    ("pullup_stack = 4", "pullup_stack = 0", "startup.pullup_stack must be positive"),
    ('injector_device = "nfet_01v8"', 'injector_device = "nokit_fd_pr__nfet_01v8"', "startup.injector_device: unknown"),
    ('pullup_device = "pfet_01v8"\n', "", "startup lacks the key pullup_device"),
])
def test_broken_spec_names_the_key(tmp_path, old, new, message):
    print(f"expecting: {message}")
    path = copy_without(tmp_path, DEFAULT.read_text(), old, new)
    with pytest.raises(SpecError, match=message):
        spec.read_spec(path)


def test_aim_takes_the_place_of_the_extra_capacitance(tmp_path):
    path = copy_without(tmp_path, DEFAULT.read_text(), "extra_capacitance = 2.0648e-12\n", "ugf_aim = 24e6\n")
    assert spec.read_spec(path).topology["ugf_aim"] == 24e6


def test_extra_capacitance_of_zero_is_accepted(tmp_path):
    path = copy_without(tmp_path, DEFAULT.read_text(), "extra_capacitance = 2.0648e-12", "extra_capacitance = 0.0")
    assert spec.read_spec(path).topology["extra_capacitance"] == 0.0


def test_fold_ratio_just_past_one_is_accepted(tmp_path):
    path = copy_without(tmp_path, DEFAULT.read_text(), "fold_ratio = 1.2", "fold_ratio = 1.001")
    assert spec.read_spec(path).topology["fold_ratio"] == 1.001


def test_garbled_spec(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("limits = [unclosed\n")
    with pytest.raises(SpecError, match="is garbled"):
        spec.read_spec(path)
    with pytest.raises(SpecError, match="does not exist"):
        spec.read_spec(tmp_path / "none.toml")


def test_broken_limits(tmp_path):
    limits = (ROOT / "signoff" / "ota_fc.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(limits.replace('name = "output_swing"', 'name = "swing_range"'))
    with pytest.raises(SpecError, match="lacks the rows output_swing"):
        spec.read_limits(path)
    path.write_text(limits.replace("params = {vicm = 0.3, vocm = 0.9}", "params = {vocm = 0.9}", 1))
    with pytest.raises(SpecError, match=r"corner\[0\].params lacks the key vicm"):
        spec.read_limits(path)
    path.write_text(limits.replace("min = 60\n", "", 1))
    with pytest.raises(SpecError, match="has neither min nor max"):
        spec.read_limits(path)


# Limits path relative to the specification's folder

def test_limits_are_found_from_another_working_folder(tmp_path, monkeypatch):
    print(f"reading {DEFAULT} from {tmp_path}")
    monkeypatch.chdir(tmp_path)
    specification = spec.read_spec(DEFAULT)
    assert specification.limits.resolve() == LIMITS.resolve()
    assert [corner.name for corner in specification.corners] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def test_limits_relative_to_the_working_folder_are_not_read(tmp_path, monkeypatch):
    # Name the limits as the old working-folder path, which the specification's folder does not hold
    path = tmp_path / "ota_fc.toml"
    path.write_text(DEFAULT.read_text().replace(LIMITS_LINE, 'limits = "signoff/ota_fc.limits.toml"'))
    monkeypatch.chdir(ROOT)
    with pytest.raises(SpecError, match="does not exist"):
        spec.read_spec(path)


def test_written_data_reaches_the_same_limits(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    data = spec.read_data(DEFAULT)
    assert Path(data["limits"]).resolve() == LIMITS.resolve()
    for folder in (tmp_path / "one", tmp_path / "two" / "deeper"):
        print(f"writing the default specification's data to {folder}")
        folder.mkdir(parents=True)
        written = spec.write_data(data, folder / "ota_fc.toml")
        named = tomllib.loads(written.read_text())["limits"]
        assert not Path(named).is_absolute()
        assert spec.read_spec(written).limits.resolve() == LIMITS.resolve()

    # Refuse data whose limits path no folder anchors
    with pytest.raises(SpecError, match="which no folder anchors"):
        spec.write_data(tomllib.loads(DEFAULT.read_text()), tmp_path / "loose.toml")
