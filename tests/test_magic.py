# Batch Magic runner tests

import pytest

from milliamp_sizer import magic


def test_script_error_is_reported(tmp_path):
    print("running a script that stops before it writes its GDS")
    script = tmp_path / "broken.tcl"
    script.write_text('box 0 0 1um 1um\npaint metal1\nerror "stop here"\ngds write broken.gds\nquit -noprompt\n')
    with pytest.raises(RuntimeError, match="magic stopped in the script.*stop here"):
        magic.run_script(script, tmp_path, timeout=120)
    assert not (tmp_path / "broken.gds").exists()


def test_clean_script_runs(tmp_path):
    script = tmp_path / "small.tcl"
    script.write_text("load small\nbox 0 0 1um 1um\npaint metal1\ngds write small.gds\nquit -noprompt\n")
    magic.run_script(script, tmp_path, timeout=120)
    assert (tmp_path / "small.gds").stat().st_size > 0


def test_missing_kit_is_an_error(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        magic.magicrc()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="not found"):
        magic.magicrc()
