"""Merges cell GDS files into one block GDS; a cell name found in two files must hold the same layout."""

import sys

import klayout.db as db


def merge(out_path, in_paths):
    merged = db.Layout()
    merged.dbu = 0.001
    for path in in_paths:
        part = db.Layout()
        part.read(path)
        if abs(part.dbu - merged.dbu) > 1e-12:
            raise SystemExit(f"{path}: database unit {part.dbu} um, expected {merged.dbu} um")
        for cell in part.each_cell():
            known = merged.cell(cell.name)
            if known is None:
                continue
            same = db.LayoutDiff().compare(known, cell)
            if not same:
                raise SystemExit(f"{path}: cell {cell.name} differs from the one already merged")
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
        merged.read(path, options)
    merged.write(out_path)
    tops = sorted(c.name for c in merged.top_cells())
    print(f"wrote {out_path}: {len(in_paths)} files, top cells {' '.join(tops)}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: merge_gds.py OUT.gds IN.gds [IN.gds ...]")
    merge(sys.argv[1], sys.argv[2:])
