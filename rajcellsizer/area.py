"""Area of a candidate cell as its generator draws it: Magic runs the layout
script on a sizes file of the candidate, and the bounding box of the written
GDS is the area."""

import os
import re
import subprocess
from pathlib import Path

CELL = "gc3t_cell"


class AreaError(Exception):
    pass


def bounding_box(gds, cell=CELL):
    """Width and height in um of the cell's bounding box in a GDS file."""
    import klayout.db

    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"{gds} was not written")
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"{gds} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise AreaError(f"{gds} holds no cell {cell}")
    box = top.dbbox()
    if box.empty():
        raise AreaError(f"{gds}: cell {cell} is empty")
    return box.width(), box.height()


class Drawing:
    """Draws candidates of one generator in one folder, each size once."""

    def __init__(self, kit, generator, folder, text_of):
        self.kit, self.generator, self.folder = kit, Path(generator).resolve(), Path(folder).resolve()
        self.text_of = text_of
        self.cache = {}
        self.pitches = {}
        if not self.generator.is_file():
            raise AreaError(f"the layout generator {self.generator} does not exist")

    def __call__(self, cell):
        width, height = self.dimensions(cell)
        return width * height

    def dimensions(self, cell):
        key = tuple(sorted((name, value if isinstance(value, str) else round(value, 6)) for name, value in cell.items()))
        if key not in self.cache:
            self.cache[key], self.pitches[key] = self.draw(cell)
        return self.cache[key]

    def pitch(self, cell):
        """Width and height in um of the cell as tiled, which its generator prints."""
        self.dimensions(cell)
        key = tuple(sorted((name, value if isinstance(value, str) else round(value, 6)) for name, value in cell.items()))
        if self.pitches[key] is None:
            raise AreaError(f"the layout generator {self.generator.name} printed no pitch for the cell")
        return self.pitches[key]

    def draw(self, cell):
        folder = self.folder / f"candidate_{len(self.cache)}"
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob(f"{CELL}.*"):
            stale.unlink()
        sizes = folder / "sizes.yaml"
        sizes.write_text(self.text_of(cell))
        environment = dict(os.environ, LAYOUT_DIR=str(folder), GC3T_SIZES=str(sizes))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(self.kit.magicrc), str(self.generator)]
        try:
            result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, timeout=600)
        except FileNotFoundError:
            raise AreaError("magic is not on PATH; the cell area cannot be measured") from None
        except subprocess.TimeoutExpired:
            raise AreaError(f"magic did not finish drawing {sizes} within 600 s") from None
        (folder / "magic.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            last = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:] or ["no message"]
            raise AreaError(f"the layout generator failed on {sizes}: {last[0]}")
        printed = re.search(rf"^{CELL}: ([0-9.]+) x ([0-9.]+) um$", result.stdout, re.MULTILINE)
        pitch = (float(printed[1]), float(printed[2])) if printed else None
        return bounding_box(folder / f"{CELL}.gds"), pitch
