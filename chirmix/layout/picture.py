"""PNG of a layout cell drawn by KLayout itself (klayout.lay.LayoutView, headless), with the
kit's layer colours and stipples (sg13g2.lyp, read at run time) so the picture looks like the
layout does in the KLayout GUI."""
from __future__ import annotations

import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from chirmix.layout import tech


def layer_properties_file() -> Path:
    return tech.klayout_tech_dir() / "sg13g2.lyp"


def save_png(layout: db.Layout, cell_name: str, path, width: int = 800,
             height: int | None = None, max_bytes: int = 300_000) -> Path:
    """Draw `cell_name` (all hierarchy levels) fitted into width x height px (height from the
    cell's aspect ratio if None) on a white background; raise if the PNG exceeds max_bytes."""
    lyp = layer_properties_file()
    if not lyp.is_file():
        raise FileNotFoundError(f"kit layer properties missing: {lyp}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise KeyError(f"no cell {cell_name!r} in the layout")
    box = cell.dbbox()
    if height is None:
        height = max(200, min(1200, round(width * box.height() / max(box.width(), 1e-9))))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    with tempfile.TemporaryDirectory() as tmp:
        gds = Path(tmp) / "picture.gds"     # the view reads a file; keeps the caller's layout untouched
        layout.write(str(gds))
        view.load_layout(str(gds), True)
        view.load_layer_props(str(lyp))
        view.active_cellview().cell_name = cell_name
        view.max_hier()
        view.zoom_box(box.enlarged(0.05 * box.width(), 0.05 * box.height()))
        view.save_image(str(path), width, height)
    size = path.stat().st_size
    if size > max_bytes:
        raise ValueError(f"{path}: {size} bytes > {max_bytes}; use a smaller size")
    return path


def write_docs_pictures(out_dir=None) -> list[Path]:
    """The pictures committed under docs/layout/: an ABBA mirror pair and a binary array."""
    from chirmix import ROOT
    from chirmix.layout import placer
    out = Path(out_dir or Path(ROOT) / "docs" / "layout")
    pair, _ = placer.mirror_pair("nmos", w_unit=1.0, l=0.13, units=2, rows=1)
    arr, _ = placer.unit_array("nmos", [1, 1, 2, 4], w_unit=1.0, rows=2)
    return [save_png(pair.layout, pair.cell.name, out / "abba_pair.png"),
            save_png(arr.layout, arr.cell.name, out / "binary_array.png")]


if __name__ == "__main__":
    for p in write_docs_pictures():
        print(p, p.stat().st_size, "bytes")
