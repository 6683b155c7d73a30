# Specification record tests

import hashlib
import json
import os
import shutil
from pathlib import Path

import pytest

from milliamp_sizer import cli, netlist, op, report, sim, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "spec_vicm09"
LVT = CASE / "ota_fc_lvt.toml"
DEFAULT = "specs/ota_fc.toml"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    print(f"sizing {LVT.name}")
    folder = tmp_path_factory.mktemp("lvt")
    assert cli.main(["size", str(LVT), "--out", str(folder)]) == 0
    return json.loads((folder / "sizing.json").read_text())


@pytest.fixture
def copied(design, tmp_path, monkeypatch):
    """Copy the case specification and its limits to tmp_path/spec and write its sizing to tmp_path/build."""
    monkeypatch.chdir(ROOT)
    shutil.copytree(CASE, tmp_path / "spec")
    path = tmp_path / "spec" / LVT.name
    sizing_path = sizing.write_sizing(design, tmp_path / "build", path)
    return path, sizing_path


@pytest.fixture
def nothing_runs(monkeypatch):
    """Fail a command that gets as far as a netlist, a simulation, a report or Magic."""
    def ran(*args, **kwargs):
        raise AssertionError("the command ran past its specification check")

    for module, name in ((netlist, "write_netlist"), (op, "write_op"), (sim, "run_bench"), (report, "write_report"),
                         (cli, "run_script")):
        monkeypatch.setattr(module, name, ran)


def commands(sizing_path, out, extra=()):
    """Return op, sim, netlist, report and layout on sizing_path, each writing under out."""
    netlist_path = str(sizing_path.parent / "ota_fc.spice")
    common = ["--sizing", str(sizing_path), *extra]
    return {
        "op": ["op", *common, "--netlist", netlist_path, "--out", str(out / "op.md")],
        "sim": ["sim", "benches/loop.sp", *common, "--netlist", netlist_path, "--out", str(out / "results.json")],
        "netlist": ["netlist", *common, "--out", str(out / "ota_fc")],
        "report": ["report", *common, "--netlist", netlist_path, "--out", str(out / "report")],
        "layout": ["layout", "--cell", "ota_fc_nfold", *common, "--out", str(out / "ota_fc_nfold")],
    }


def refused(arguments, out, capsys):
    """Run one command, which must fail before it writes anything, and return its error."""
    code = cli.main(arguments)
    error = capsys.readouterr().err
    print(f"{arguments[0]}: {error.strip()}")
    assert code == 1 and error.startswith("msizer: error: ")
    assert not out.exists() or not any(out.iterdir())
    return error


# The record in sizing.json

def test_sizing_records_the_specification_and_its_limits(copied):
    path, sizing_path = copied
    print(f"reading the record of {sizing_path}")
    recorded = json.loads(sizing_path.read_text())
    assert recorded["spec"] == str(path)
    entry = recorded["specification"]
    assert entry["path"] == str(path) and entry["sha256"] == sha256(path)
    assert entry["relative"] == os.path.join("..", "spec", LVT.name)
    assert entry["limits"]["sha256"] == sha256(CASE / "limits.toml")
    assert entry["limits"]["relative"] == os.path.join("..", "spec", "limits.toml")
    assert spec.recorded(sizing_path).path == path


def test_record_holds_in_another_working_folder_and_a_copied_tree(copied, tmp_path, monkeypatch):
    path, sizing_path = copied
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    print(f"reading {sizing_path} from {elsewhere}")
    assert spec.recorded(sizing_path).path.resolve() == path.resolve()

    # Copy the tree, take the original away, and find the copy's specification
    shutil.copytree(tmp_path / "spec", tmp_path / "copy" / "spec")
    shutil.copytree(tmp_path / "build", tmp_path / "copy" / "build")
    shutil.rmtree(tmp_path / "spec")
    found = spec.recorded(tmp_path / "copy" / "build" / "sizing.json")
    print(f"the copied sizing reads {found.path}")
    assert found.path.resolve() == (tmp_path / "copy" / "spec" / LVT.name).resolve()
    assert found.limits.resolve() == (tmp_path / "copy" / "spec" / "limits.toml").resolve()


# Refusals, which run nothing

@pytest.mark.parametrize("command", ["op", "sim", "netlist", "report", "layout"])
def test_another_specification_is_refused(copied, tmp_path, capsys, nothing_runs, command):
    path, sizing_path = copied
    out = tmp_path / "out"
    error = refused(commands(sizing_path, out, ["--spec", DEFAULT])[command], out, capsys)
    assert (f"--spec names {DEFAULT} (sha256 {sha256(ROOT / DEFAULT)}), but {sizing_path} was sized from {path} "
            f"(sha256 {sha256(path)})") in error


@pytest.mark.parametrize("command", ["op", "sim", "netlist"])
def test_changed_specification_is_refused(copied, tmp_path, capsys, nothing_runs, command):
    path, sizing_path = copied
    recorded = sha256(path)
    text = path.read_text()
    assert "current = 238.443e-6" in text
    path.write_text(text.replace("current = 238.443e-6", "current = 238.5e-6"))
    out = tmp_path / "out"
    error = refused(commands(sizing_path, out)[command], out, capsys)
    assert (f"specification {path} has changed since {sizing_path} was sized from {path} (sha256 {recorded}): it now "
            f"has sha256 {sha256(path)}; run msizer size again") in error


@pytest.mark.parametrize("command", ["op", "sim", "netlist"])
def test_changed_limits_are_refused(copied, tmp_path, capsys, nothing_runs, command):
    _, sizing_path = copied
    limits = tmp_path / "spec" / "limits.toml"
    recorded = sha256(limits)
    text = limits.read_text()
    assert text.count("min = 60\n") == 1
    limits.write_text(text.replace("min = 60\n", "min = 61\n"))
    out = tmp_path / "out"
    error = refused(commands(sizing_path, out)[command], out, capsys)
    assert f"limits file {limits} has changed since {sizing_path} was sized with {limits} (sha256 {recorded})" in error
    assert f"it now has sha256 {sha256(limits)}" in error


@pytest.mark.parametrize("command", ["op", "sim", "netlist"])
def test_sizing_without_a_record_is_refused(copied, tmp_path, capsys, nothing_runs, command):
    _, sizing_path = copied
    bare = json.loads(sizing_path.read_text())
    del bare["specification"]
    sizing_path.write_text(json.dumps(bare))
    out = tmp_path / "out"
    error = refused(commands(sizing_path, out)[command], out, capsys)
    assert f"{sizing_path} records no specification; run msizer size again" in error


# The recorded specification by default

def test_netlist_takes_the_recorded_specification(copied, tmp_path, capsys):
    path, sizing_path = copied
    for extra in ([], ["--spec", str(path.resolve())]):
        print(f"netlisting {sizing_path} with {' '.join(extra) or 'no --spec'}")
        out = tmp_path / "out"
        code = cli.main(["netlist", "--sizing", str(sizing_path), "--out", str(out), "--path", "jinja2", *extra])
        printed = capsys.readouterr()
        assert code == 0, printed.err
        assert f"msizer netlist: {out / 'ota_fc.spice'} holds every device of {sizing_path}" in printed.out
        assert (out / "ota_fc.spice").is_file()
        shutil.rmtree(out)
