"""rajcellsizer tables: decks, cache, and the refusal of missing or garbled input."""

import struct

import numpy as np
import pytest

from conftest import CASES
from rajcellsizer import area, kit, raw, spice, tables
from rajcellsizer.cli import main


@pytest.fixture(scope="module")
def sky130():
    return kit.load("sky130A")


def test_every_leakage_deck_sets_a_small_gmin(sky130):
    for device in tables.DEVICES:
        deck = tables.device_deck(sky130, device, "sf", (85.0,))
        assert ".option gmin=1e-15 abstol=1e-15" in deck
        assert ".lib " + str(sky130.model_library) + " sf" in deck
        deck = tables.mismatch_deck(sky130, device)
        assert "gmin=1e-15" in deck and f"seed={tables.MISMATCH_SEEDS[device]}" in deck
        assert " tt_mm" in deck


def test_lengths_step_by_a_hundredth_up_to_0_3_um():
    short = [l for l in tables.LENGTHS if l <= 0.3 + 1e-9]
    assert short[0] == 0.15 and short[-1] == 0.3
    assert np.allclose(np.diff(short), 0.01)
    assert all(l > 0.3 for l in tables.LENGTHS[len(short):])


def test_unknown_corner_and_temperature_are_refused(sky130, tmp_path):
    with pytest.raises(kit.KitError, match="has no corner 'tf'"):
        tables.build(sky130, ["tf"], [85.0], root=tmp_path)
    with pytest.raises(kit.KitError, match="not at 125 C"):
        tables.build(sky130, ["sf"], [125.0], root=tmp_path)
    assert not any(tmp_path.iterdir())


def test_tables_command_refuses_nokit(tmp_path, capsys):
    assert main(["tables", "--kit", "nokit", "--tables", str(tmp_path / "t")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "t").exists()


def fake_tables(root, sky130, ngspice, corner="sf", temperature=85.0, devices=("nfet_01v8",)):
    section = sky130.mismatch(tables.MISMATCH_CORNER)
    for device in devices:
        tables.save(tables.table_path(root, device, corner, temperature),
                    tables.header(sky130, device, corner, temperature, ngspice), {"w": np.array([1.0])})
        tables.save(tables.mismatch_path(root, device),
                    tables.header(sky130, device, section, tables.MISMATCH_TEMPERATURE, ngspice, "pairs"),
                    {"w": np.array([1.0])})
        for part in range(len(tables.cell_mismatch_parts())):
            tables.save(tables.cell_mismatch_path(root, device, part),
                        tables.header(sky130, device, section, tables.MISMATCH_TEMPERATURE, ngspice, "cells"),
                        {"w": np.array([1.0])})


def planned(monkeypatch):
    ran = []
    monkeypatch.setattr(spice, "run_all", lambda jobs, label, count=None: ran.extend(sorted(jobs)))
    return ran


def test_current_tables_are_reused(sky130, tmp_path, monkeypatch):
    fake_tables(tmp_path, sky130, spice.version())
    ran = planned(monkeypatch)
    built = tables.build(sky130, ["sf"], [85.0], root=tmp_path, devices=["nfet_01v8"])
    assert ran == [] and built.ran == []
    assert built.cached == ["nfet_01v8 sf 85 C", "nfet_01v8 mismatch", "nfet_01v8 cell mismatch 1",
                            "nfet_01v8 cell mismatch 2", "nfet_01v8 cell mismatch 3"]


CELL_PARTS = ["nfet_01v8 cell mismatch 1", "nfet_01v8 cell mismatch 2", "nfet_01v8 cell mismatch 3"]


@pytest.mark.parametrize("change", ["ngspice", "kit"])
def test_a_changed_header_rebuilds(sky130, tmp_path, monkeypatch, change):
    fake_tables(tmp_path, sky130, spice.version())
    if change == "ngspice":
        monkeypatch.setattr(spice, "version", lambda: "ngspice-44")
    else:
        monkeypatch.setattr(tables, "header", lambda kit_, device, corner, temperature, ngspice, kind="device": {
            "kit": "/elsewhere/sky130.lib.spice", "device": device, "corner": corner,
            "temperature": float(temperature), "ngspice": ngspice, "grid": tables.grid_signature(kind)})
    ran = planned(monkeypatch)
    tables.build(sky130, ["sf"], [85.0], root=tmp_path, devices=["nfet_01v8"])
    assert ran == CELL_PARTS + ["nfet_01v8 mismatch", "nfet_01v8 sf"]


@pytest.mark.parametrize("change, stale", [
    ("LENGTHS", ["nfet_01v8 sf"]),
    ("MISMATCH_PAIRS", ["nfet_01v8 mismatch"]),
    ("CELL_MISMATCH_COUNT", CELL_PARTS),
])
def test_a_changed_grid_rebuilds_only_the_tables_swept_over_it(sky130, tmp_path, monkeypatch, change, stale):
    fake_tables(tmp_path, sky130, spice.version())
    value = getattr(tables, change)
    monkeypatch.setattr(tables, change, value + (2.0,) if isinstance(value, tuple) else value + 1)
    ran = planned(monkeypatch)
    tables.build(sky130, ["sf"], [85.0], root=tmp_path, devices=["nfet_01v8"])
    assert ran == stale


def test_only_the_stale_temperature_is_swept_again(sky130, tmp_path, monkeypatch):
    fake_tables(tmp_path, sky130, spice.version(), temperature=85.0)
    jobs = {}
    monkeypatch.setattr(spice, "run_all", lambda work, label, count=None: jobs.update(work))
    calls = []
    monkeypatch.setattr(tables, "device_job", lambda *arguments: calls.append(arguments))
    tables.build(sky130, ["sf"], [-40.0, 85.0], root=tmp_path, devices=["nfet_01v8"])
    jobs["nfet_01v8 sf"]()
    assert calls[0][3] == (-40.0,)


def test_a_garbled_table_file_is_swept_again(sky130, tmp_path, monkeypatch):
    fake_tables(tmp_path, sky130, spice.version())
    tables.table_path(tmp_path, "nfet_01v8", "sf", 85.0).write_bytes(b"not a table")
    ran = planned(monkeypatch)
    tables.build(sky130, ["sf"], [85.0], root=tmp_path, devices=["nfet_01v8"])
    assert ran == ["nfet_01v8 sf"]


def test_a_missing_table_names_the_command(tmp_path):
    with pytest.raises(tables.TableError, match="run rajcellsizer tables"):
        tables.load(tmp_path, "nfet_01v8", "sf", 85.0)
    with pytest.raises(tables.TableError, match="run rajcellsizer tables"):
        tables.load_mismatch(tmp_path, "nfet_01v8")


def raw_file(path, names, rows, points=None, binary=True):
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\n" + ("Binary:\n" if binary else "Values:\n")).encode() + data)
    return path


def test_raw_reader_unwraps_device_vectors(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(@m.xg0.msky130_fd_pr__nfet_01v8[id])"],
                    [(0.0, 1e-9), (0.5, 2e-6)])
    vectors = raw.read(path)
    assert list(vectors) == ["v-sweep", "@m.xg0.msky130_fd_pr__nfet_01v8[id]"]
    assert vectors["@m.xg0.msky130_fd_pr__nfet_01v8[id]"][1] == 2e-6


@pytest.mark.parametrize("fault, message", [
    ("ascii", "is not a binary raw file"),
    ("short", "bytes of data, expected"),
    ("count", "names 2 variables, expected 3"),
])
def test_garbled_raw_files_are_refused(tmp_path, fault, message):
    path = tmp_path / "a.raw"
    if fault == "ascii":
        raw_file(path, ["v(a)", "v(b)"], [(0.0, 1.0)], binary=False)
    elif fault == "short":
        raw_file(path, ["v(a)", "v(b)"], [(0.0, 1.0)], points=2)
    else:
        raw_file(path, ["v(a)", "v(b)"], [(0.0, 1.0)])
        path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


def test_a_garbled_figure_line_is_refused():
    assert spice.figures("pair_0_1 = 1.5e-03\nnoise\n", "log") == {"pair_0_1": [1.5e-3]}
    for line in ("pair_0_1 = nan", "pair_0_1 = 1.5e-03x", "pair_0_1 = inf"):
        with pytest.raises(spice.SpiceError, match="is not a number"):
            spice.figures(line + "\n", "log")


def test_a_mismatch_log_with_a_pair_missing_is_refused():
    text = "\n".join(f"pair_{size}_{pair} = 1e-3" for size in range(len(tables.MISMATCH_SIZES))
                     for pair in range(tables.MISMATCH_PAIRS) if (size, pair) != (3, 7))
    with pytest.raises(tables.TableError, match="no single value for pair 7"):
        tables.parse_mismatch(text, "nfet_01v8", "log")


def test_ngspice_errors_in_the_log_fail_the_run(tmp_path):
    deck = "bad deck\n.lib /nowhere/nokit.lib.spice tt\nX1 a 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.op\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run", "bad")


# the drawn area

def test_area_of_a_missing_or_garbled_gds_is_refused(tmp_path):
    with pytest.raises(area.AreaError, match="was not written"):
        area.bounding_box(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"garbled")
    with pytest.raises(area.AreaError, match="cannot be read"):
        area.bounding_box(tmp_path / "bad.gds")


def test_a_generator_that_fails_gives_no_area(tmp_path):
    sky130 = kit.load("sky130A")
    with pytest.raises(area.AreaError, match="does not exist"):
        area.Drawing(sky130, tmp_path / "none.tcl", tmp_path, lambda cell: "")
    drawing = area.Drawing(sky130, CASES.parent.parent / "layout" / "gc3t_cell.tcl", tmp_path,
                           lambda cell: (CASES / "sizes_mr_l_short.yaml").read_text())
    with pytest.raises(area.AreaError, match="mr_l = 0.145 um is below"):
        drawing({"mw_w": 0.42})


def test_drawn_area_of_the_first_sizes(tmp_path):
    sky130 = kit.load("sky130A")
    drawing = area.Drawing(sky130, CASES.parent.parent / "layout" / "gc3t_cell.tcl", tmp_path,
                           lambda cell: (CASES / "sizes_first.yaml").read_text())
    # 2.34 um by 1.73 um, the bounding box of the first drawing
    assert drawing({"mw_w": 0.42}) == pytest.approx(4.0482, abs=1e-6)


# threshold shift of single cell devices

def test_cell_mismatch_decks_read_back_every_instance(sky130):
    parts = tables.cell_mismatch_parts()
    assert sum(len(part) for part in parts) == len(tables.CELL_MISMATCH_SIZES)
    for device in tables.CELL_MISMATCH_SEEDS:
        seeds = set()
        for part, sizes in enumerate(parts):
            deck = tables.cell_mismatch_deck(sky130, device, part)
            assert f".lib {sky130.model_library} tt_mm" in deck and "gmin=1e-15 abstol=1e-15" in deck
            seeds.add(int(deck.split("seed=")[1].split()[0]))
            assert deck.count("[delvto]") == len(sizes) * tables.CELL_MISMATCH_COUNT
            assert "set num_threads=1" in deck
        assert len(seeds) == len(parts)


def delvto_raw(path, device, part, change=None):
    inner = tables.instance(device)
    sizes = tables.cell_mismatch_parts()[part]
    names, values = [], []
    for size in range(len(sizes)):
        for copy in range(tables.CELL_MISMATCH_COUNT):
            names.append(f"@m.x{size}_{copy}.{inner}[delvto]")
            values.append(1e-3 * ((copy % 4) - 1.5) * (size + 1))
    if change == "missing":
        names, values = names[:-1], values[:-1]
    elif change == "nan":
        values[5] = float("nan")
    return raw_file(path, [f"v({name})" for name in names], [tuple(values)])


def test_cell_mismatch_sigma_is_the_spread_of_the_shifts(tmp_path):
    arrays = tables.parse_cell_mismatch(delvto_raw(tmp_path / "a.raw", "nfet_01v8", 0), "nfet_01v8", 0)
    # the shifts of size 0 are -1.5, -0.5, 0.5, 1.5 mV repeated, size 1 twice those
    spread = np.tile([-1.5, -0.5, 0.5, 1.5], tables.CELL_MISMATCH_COUNT // 4) * 1e-3
    assert arrays["sigma"][0] == pytest.approx(spread.std(ddof=1))
    assert arrays["sigma"][1] == pytest.approx(2 * spread.std(ddof=1))
    assert (arrays["w"][0], arrays["l"][0]) == tables.cell_mismatch_parts()[0][0]


@pytest.mark.parametrize("change, message", [("missing", "no vector"), ("nan", "no single threshold shift")])
def test_a_garbled_cell_mismatch_run_is_refused(tmp_path, change, message):
    path = delvto_raw(tmp_path / "a.raw", "nfet_01v8", 1, change)
    with pytest.raises(tables.TableError, match=message):
        tables.parse_cell_mismatch(path, "nfet_01v8", 1)


def test_a_missing_part_or_size_of_the_cell_mismatch_is_refused(sky130, tmp_path):
    with pytest.raises(tables.TableError, match="run rajcellsizer tables"):
        tables.load_cell_mismatch(tmp_path, "nfet_01v8")
    section = sky130.mismatch(tables.MISMATCH_CORNER)
    for part, sizes in enumerate(tables.cell_mismatch_parts()):
        tables.save(tables.cell_mismatch_path(tmp_path, "nfet_01v8", part),
                    tables.header(sky130, "nfet_01v8", section, tables.MISMATCH_TEMPERATURE, "ngspice-45", "cells"),
                    {"w": np.array([w for w, _ in sizes]), "l": np.array([l for _, l in sizes]),
                     "sigma": np.full(len(sizes), 0.01), "shifts": np.zeros((len(sizes), 2)),
                     "seed": np.array(43 + part)})
    measured = tables.load_cell_mismatch(tmp_path, "nfet_01v8")
    assert measured.sigma(1.0, 1.0) == 0.01 and measured.seeds == [43, 44, 45]
    with pytest.raises(tables.TableError, match="W 2 L 0.5 um was not measured"):
        measured.sigma(2.0, 0.5)


def test_single_device_mismatch_is_planned_for_the_cell_devices_only(sky130, tmp_path, monkeypatch):
    ran = planned(monkeypatch)
    tables.build(sky130, ["sf"], [85.0], root=tmp_path, devices=["nfet_01v8", "pfet_01v8"],
                 pairs=["pfet_01v8"], extra=[("nfet_01v8_lvt", "ss", -40.0)])
    assert ran == CELL_PARTS + ["nfet_01v8 sf", "nfet_01v8_lvt ss", "pfet_01v8 mismatch", "pfet_01v8 sf"]
    with pytest.raises(tables.TableError, match="not measured for pfet_01v8"):
        tables.build(sky130, ["sf"], [85.0], root=tmp_path, devices=["pfet_01v8"], cells=["pfet_01v8"])


def test_an_extra_table_of_a_wrong_device_or_corner_is_refused(sky130, tmp_path):
    with pytest.raises(kit.KitError, match="has no device 'nfet_01v8_nokit'"):
        tables.build(sky130, ["sf"], [85.0], root=tmp_path, devices=[], extra=[("nfet_01v8_nokit", "ss", -40.0)])
    with pytest.raises(kit.KitError, match="has no corner 'tf'"):
        tables.build(sky130, ["sf"], [85.0], root=tmp_path, devices=[], extra=[("nfet_01v8_lvt", "tf", -40.0)])
    assert not any(tmp_path.iterdir())
