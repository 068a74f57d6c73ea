# ---------------------------------------------------------------------------
# anchor_axes.py  Scaled error at chosen dense places, by cell and step
# ---------------------------------------------------------------------------
# Run as: python reports/anchor_axes.py CONFIG DENSE VDD,TEMP [VDD,TEMP ...]
# from a folder holding both flows' records; prints one markdown row a place and cell.
import sys
from dataclasses import replace

from tavis.characterise.plan import prepare
from tavis.characterise.thresholds import Thresholds, time_unit
from tavis.config import load_config
from tavis.scale.corner import read_anchors, scale_cell
from tavis.scale.heldout import compare_cell, worst
from tavis.scale.model import STEPS
from tavis.write import CellTables


def main(config_path, dense_path, places):
    config, dense_config = load_config(config_path), load_config(dense_path)
    setting = prepare(config)
    header = setting.header
    thresholds, unit = Thresholds.from_header(header), time_unit(header.time_unit)
    anchors, dense = read_anchors(config), read_anchors(dense_config)
    cells = [setting.kit.cell(short) for short in config.anchor_cells if short in dense_config.anchor_cells]

    print("| place | cell | " + " | ".join(STEPS) + " |")
    print("|---|---|" + "---|" * len(STEPS))
    for vdd, temp in places:
        record = dense.record(vdd, temp)
        for cell in cells:
            direct = CellTables.from_record(cell, record[cell])
            found = []
            for step in STEPS:
                scaled = scale_cell(replace(anchors, step=step), cell, vdd, temp,
                                    header.normalized_driver_waveform, thresholds)
                top = worst(compare_cell(f"{vdd} {temp}", direct, scaled, unit))
                found.append(f"{100 * top.share:.0f} % {top.related_pin} {top.table} ({top.slew:g}, {top.load:g})")
            print(f"| {vdd:.2f} V {temp:g} C | {cell.split('__')[-1]} | " + " | ".join(found) + " |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], [tuple(float(part) for part in place.split(",")) for place in sys.argv[3:]])
