import os

import pytest

from rajcellsizer import kit
from rajcellsizer.cli import main


def test_kit_on_this_machine():
    chosen = kit.load("sky130A")
    assert chosen.model_library.name == "sky130.lib.spice"
    assert chosen.model("nfet_01v8") == "sky130_fd_pr__nfet_01v8"
    assert chosen.check_corner("sf") == "sf"


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.load("nokit")


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.load("sky130A")


def test_wrong_pdk_root_is_refused(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(kit.KitError, match="does not hold sky130A"):
        kit.load("sky130A", pdk_root=str(tmp_path))


def test_kit_with_a_file_missing_is_refused(tmp_path):
    real = kit.load("sky130A")
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* empty\n")
    magicrc = tmp_path / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    magicrc.parent.mkdir(parents=True)
    magicrc.write_text("")
    with pytest.raises(kit.KitError, match="xschemrc does not exist"):
        kit.load("sky130A", pdk_root=str(tmp_path))
    assert real.xschemrc.is_file()


def test_unknown_corner_and_device_are_refused():
    chosen = kit.load("sky130A")
    with pytest.raises(kit.KitError, match="no corner 'tf'"):
        chosen.check_corner("tf")
    with pytest.raises(kit.KitError, match="no device 'nfet_05v0'"):
        chosen.model("nfet_05v0")


def test_command_prints_the_kit(capsys):
    assert main(["kit"]) == 0
    printed = capsys.readouterr().out
    assert f"root = {os.environ['PDK_ROOT']}/sky130A" in printed
    assert "corners = tt ss ff sf fs" in printed


def test_command_fails_clearly_on_a_wrong_kit(capsys):
    assert main(["kit", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_command_fails_clearly_without_pdk_root(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "")
    assert main(["kit"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
