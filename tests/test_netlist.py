import os
import re
import shutil
import subprocess
import sys

import yaml

from conftest import CASES, ROOT


def project_copy(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    return tmp_path


def make(folder, target):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run(["make", "-s", f"PYTHON={sys.executable}", target], cwd=folder, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)


def netlist(tmp_path, cell):
    folder = project_copy(tmp_path)
    result = make(folder, f"build/netlist/{cell}.spice")
    assert result.returncode == 0, result.stderr
    return (folder / "build" / "netlist" / f"{cell}.spice").read_text().splitlines()


def test_cell_netlists_with_its_ports_in_order(tools, tmp_path):
    lines = netlist(tmp_path, "gc3t_cell")
    assert ".subckt gc3t_cell WWL RWL WBL RBL VSS" in lines
    devices = sorted(line for line in lines if line.startswith("XM"))
    cell = yaml.safe_load((ROOT / "specs" / "gc3t_sizes.yaml").read_text())["cell"]
    write, read = cell["device"], cell["read_device"]
    assert devices == [
        f"XMR RBL RWL MID VSS sky130_fd_pr__{read} L={cell['mr']['l']:g} W={cell['mr']['w']:g} nf=1 m=1",
        f"XMS MID SN VSS VSS sky130_fd_pr__{read} L={cell['ms']['l']:g} W={cell['ms']['w']:g} nf=1 m=1",
        f"XMW WBL WWL SN VSS sky130_fd_pr__{write} L={cell['mw']['l']:g} W={cell['mw']['w']:g} nf=1 m=1",
    ]


def schematic_sizes(path):
    sizes = {}
    for symbol, block in re.findall(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{([^}]*)\}", path.read_text(), re.MULTILINE):
        attributes = dict(re.findall(r"(?:^|\s)(name|W|L|model)=([^\s\"']+)", block))
        if attributes.get("name") in ("MW", "MS", "MR"):
            sizes[attributes["name"].lower()] = {"w": float(attributes["W"]), "l": float(attributes["L"]),
                                                 "model": attributes["model"], "symbol": symbol}
    return sizes


def test_schematic_sizes_and_devices_match_the_sizes_file():
    cell = yaml.safe_load((ROOT / "specs" / "gc3t_sizes.yaml").read_text())["cell"]
    models = {"mw": cell["device"], "ms": cell["read_device"], "mr": cell["read_device"]}
    expected = {name: {"w": float(cell[name]["w"]), "l": float(cell[name]["l"]), "model": models[name],
                       "symbol": f"sky130_fd_pr/{models[name]}.sym"} for name in ("mw", "ms", "mr")}
    assert schematic_sizes(ROOT / "xschem" / "gc3t_cell.sch") == expected


def test_missing_symbol_fails_and_leaves_no_netlist(tools, tmp_path):
    folder = project_copy(tmp_path)
    shutil.copy(CASES / "gc3t_missing_symbol.sch", folder / "xschem")
    result = make(folder, "build/netlist/gc3t_missing_symbol.spice")
    assert result.returncode != 0
    assert "a symbol is missing" in result.stdout + result.stderr
    assert not (folder / "build" / "netlist" / "gc3t_missing_symbol.spice").exists()


def test_wrong_pdk_root_stops_the_build(tools, tmp_path):
    folder = project_copy(tmp_path)
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PDK_ROOT": str(tmp_path / "nowhere")}
    result = subprocess.run(["make", "-s", f"PYTHON={sys.executable}", "build/netlist/gc3t_cell.spice"], cwd=folder,
                            env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    assert result.returncode != 0
    assert "does not hold sky130A" in result.stderr
    assert not (folder / "build" / "netlist" / "gc3t_cell.spice").exists()


def test_tile_schematic_is_the_generators(tmp_path):
    target = tmp_path / "gc3t_tile.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gc3t_tile.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem" / "gc3t_tile.sch").read_text()


def test_tile_netlists_nine_cells(tools, tmp_path):
    lines = netlist(tmp_path, "gc3t_tile")
    assert ".subckt gc3t_tile WWL0 WWL1 WWL2 RWL0 RWL1 RWL2 WBL0 WBL1 WBL2 RBL0 RBL1 RBL2 VSS" in lines
    cells = [line for line in lines if line.endswith(" gc3t_cell")]
    assert len(cells) == 9
    assert "X21 WWL2 RWL2 WBL1 RBL1 VSS gc3t_cell" in cells
