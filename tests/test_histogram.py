# ---------------------------------------------------------------------------
# test_histogram.py  Error histograms and percentiles per arc class
# ---------------------------------------------------------------------------
import csv
import shutil
from pathlib import Path

import numpy as np
import pytest

from command import one_line_error, tavis
from tavis.reference import ReferenceError
from tavis.scale.histogram import (HELD_OUT_EDGES, KIT_EDGES, ArcClass, HistogramError, arc_class, bin_counts,
                                   held_out_samples, kit_samples, markdown_table, percentiles, read_points,
                                   reference_files, write_set)

CASES = Path(__file__).parent / "cases" / "scale"
HELD_OUT = CASES / "heldout.csv"
KIT = CASES / "kit.csv"
SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"
KIT_HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def errors_of(samples) -> list[float]:
    return [sample.error for sample in samples]


# --- Classes -----------------------------------------------------------------

@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate", "non_unate"])
@pytest.mark.parametrize("kind, edge, quantity", [
    ("cell_rise", "rise", "delay"),
    ("cell_fall", "fall", "delay"),
    ("rise_transition", "rise", "slew"),
    ("fall_transition", "fall", "slew"),
])
def test_class_of_each_table_kind_and_sense(sense, kind, edge, quantity):
    found = arc_class(sense, kind)
    assert found == ArcClass(sense, edge, quantity)
    assert found.label == f"{sense} {edge} {quantity}"


@pytest.mark.parametrize("sense, kind, words", [
    (None, "cell_rise", "timing sense None"),
    ("", "cell_rise", "timing sense ''"),
    ("positive_unat", "cell_rise", "positive_unat"),
    ("negative_unate", "rise_power", "rise_power"),
    ("negative_unate", "", "table ''"),
])
def test_unknown_sense_or_table_fails(sense, kind, words):
    with pytest.raises(HistogramError, match=words):
        arc_class(sense, kind)


# --- Held-out corners --------------------------------------------------------

def test_held_out_errors_and_shares():
    samples = held_out_samples(read_points(HELD_OUT))
    # (scaled - direct) / |direct|: the last row is -0.049 against -0.05, so +2 %
    assert errors_of(samples) == pytest.approx([2.0, 10.0, -4.0, 3.0, 1.0, -5.0, 2.0], abs=1e-9)
    # |scaled - direct| / allowed: 0.01 against 0.005 is twice the bound
    assert [sample.share for sample in samples] == pytest.approx([0.4, 2.0, 0.8, 0.6, 0.2, 1.0, 0.4], abs=1e-9)
    assert [sample.arc_class.label for sample in samples[-2:]] == ["positive_unate fall slew",
                                                                   "non_unate fall delay"]


# Class negative_unate rise delay holds +2, +10, -4, +3 and +1 %. Sorted |error|
# is 1, 2, 3, 4, 10: median 3; the 90th lies 0.6 of the way from rank 3 to 4,
# 4 + 0.6 * 6 = 7.6; the 99th 0.96 of the way, 4 + 0.96 * 6 = 9.76; largest 10.
# Signed, sorted -4, 1, 2, 3, 10: median 2.
def test_percentiles_of_a_known_sample():
    rows = percentiles(held_out_samples(read_points(HELD_OUT)))
    assert [row.arc_class.label for row in rows] == ["positive_unate fall slew", "negative_unate rise delay",
                                                     "non_unate fall delay"]
    known = rows[1]
    assert known.count == 5
    assert (known.median, known.p90, known.p99, known.largest, known.signed_median) == pytest.approx(
        (3.0, 7.6, 9.76, 10.0, 2.0), abs=1e-9)
    single = rows[0]
    assert (single.count, single.median, single.largest, single.signed_median) == pytest.approx((1, 5.0, 5.0, -5.0))


def test_unequal_values_in_both_orders_give_the_same_percentiles(tmp_path):
    samples = held_out_samples(read_points(HELD_OUT))
    assert percentiles(samples[::-1]) == percentiles(samples)

    lines = HELD_OUT.read_text().splitlines()
    reverse = write(tmp_path / "reverse.csv", "\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert percentiles(held_out_samples(read_points(reverse))) == percentiles(samples)


def test_no_sample_fails():
    with pytest.raises(HistogramError, match="no samples"):
        percentiles([])


def held_out_row(**changes) -> str:
    row = dict(zip(HELD_OUT.read_text().splitlines()[0].split(","), HELD_OUT.read_text().splitlines()[1].split(",")))
    row.update(changes)
    return ",".join(row.values()) + "\n"


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("", "no column corner"),
    ("corner,cell,related_pin,timing_sense,table,slew,load,direct,scaled,error\n", "no column allowed"),
    (held_out_row(direct="0.1x"), "direct '0.1x' is not a number"),
    (held_out_row(scaled="nan"), "not finite"),
    (held_out_row(slew=""), "does not fill"),
    (held_out_row(direct="0.102", scaled="0.1"), "error 0.002 is not scaled less direct"),
    (held_out_row(allowed="0"), "allowed 0 is not above 0"),
    (held_out_row(timing_sense="unate"), "timing sense 'unate'"),
    (held_out_row(direct="0", scaled="0", error="0"), "direct value 0"),
])
def test_missing_or_garbled_held_out_file_fails(tmp_path, text, words):
    header = HELD_OUT.read_text().splitlines(keepends=True)[0]
    path = tmp_path / "absent.csv"
    if text is not None:
        write(path, text if text.startswith("corner,") or text == "" else header + text)
    with pytest.raises(HistogramError, match=words):
        held_out_samples(read_points(path))


def test_held_out_file_without_points_fails(tmp_path):
    path = write(tmp_path / "empty.csv", HELD_OUT.read_text().splitlines(keepends=True)[0])
    with pytest.raises(HistogramError, match="holds no point"):
        read_points(path)


# --- Against the kit ---------------------------------------------------------

def test_kit_error_is_own_over_kit():
    samples = kit_samples(KIT, SMALL)
    # own 20 ps against the kit's 16 ps is +25 %; with the columns swapped it would read -20 %
    assert samples[0].error == pytest.approx(25.0, abs=1e-9)
    # own 45 ps against 50 ps is -10 %; swapped, +11.1 %
    assert samples[2].error == pytest.approx(-10.0, abs=1e-9)
    assert errors_of(samples) == pytest.approx([25.0, -13.8, -10.0, -20.0, 37.0, 20.0], abs=1e-9)


def test_kit_classes_come_from_the_library():
    labels = [sample.arc_class.label for sample in kit_samples(KIT, SMALL)]
    assert labels == ["negative_unate rise delay", "negative_unate rise delay", "negative_unate fall delay",
                      "negative_unate rise slew", "negative_unate fall slew", "positive_unate rise delay"]


def test_two_groups_on_one_arc_are_told_apart_by_value(tmp_path):
    samples = kit_samples(CASES / "select.csv", CASES / "select.lib")
    assert [sample.arc_class.sense for sample in samples] == ["negative_unate"] * 2 + ["positive_unate"] * 2
    assert errors_of(samples) == pytest.approx([20.0, 40.0, -20.0, -10.0], abs=1e-9)

    # the same rows in the other order keep their senses
    lines = (CASES / "select.csv").read_text().splitlines(keepends=True)
    swapped = write(tmp_path / "swapped.csv", "".join([lines[0], lines[3], lines[4], lines[1], lines[2]]))
    samples = kit_samples(swapped, CASES / "select.lib")
    assert [sample.arc_class.sense for sample in samples] == ["positive_unate"] * 2 + ["negative_unate"] * 2
    assert errors_of(samples) == pytest.approx([-20.0, -10.0, 20.0, 40.0], abs=1e-9)


def test_row_of_neither_group_fails(tmp_path):
    text = KIT_HEADER + "case_mux2i,S-Y,combinational,cell_rise,0 0,33,25\n"
    with pytest.raises(HistogramError, match="own 33 ps is not the library's 30 ps"):
        kit_samples(write(tmp_path / "reference.case.csv", text), CASES / "select.lib")


@pytest.mark.parametrize("own, passes", [
    ("20.0001", True),
    ("19.9999", True),
    ("20.0003", False),
    ("19.9997", False),
])
def test_own_value_just_past_six_digits_fails(tmp_path, own, passes):
    path = write(tmp_path / "reference.case.csv", KIT_HEADER + f"case_inv,A-Y,combinational,cell_rise,0 0,{own},16\n")
    if passes:
        assert kit_samples(path, SMALL)[0].error == pytest.approx(100 * (float(own) - 16) / 16)
    else:
        with pytest.raises(HistogramError, match="is not the library's 20 ps"):
            kit_samples(path, SMALL)


@pytest.mark.parametrize("row, words", [
    ("case_inv,B-Y,combinational,cell_rise,0 0,20,16", "no combinational arc B-Y in case_inv"),
    ("case_inv,A-X,combinational,cell_rise,0 0,20,16", "no combinational arc A-X"),
    ("case_nor2,A-Y,combinational,cell_rise,0 0,20,16", "has no cell case_nor2"),
    ("case_inv,A-Y,setup_rising,cell_rise,0 0,20,16", "no setup_rising arc A-Y"),
    ("case_inv,AY,combinational,cell_rise,0 0,20,16", "arc 'AY' is not RELATED-OUTPUT"),
    ("case_inv,A-Y-Z,combinational,cell_rise,0 0,20,16", "arc 'A-Y-Z'"),
    ("case_inv,A-Y,combinational,cell_rise,2 0,20,16", "index '2 0' is no point"),
    ("case_inv,A-Y,combinational,cell_rise,-1 0,1696,16", "index '-1 0' is no point"),
    ("case_inv,A-Y,combinational,cell_rise,0,20,16", "index '0' is no point"),
    ("case_inv,A-Y,combinational,cell_rise,0 0 1,20,16", "index '0 0 1' is no point"),
    ("case_and2,B-X,combinational,cell_fall,0 0,20,16", "no cell_fall table"),
    ("case_inv,A-Y,combinational,cell_rise,0 0,21,16", "own 21 ps is not the library's 20 ps"),
])
def test_kit_row_the_library_lacks_fails(tmp_path, row, words):
    path = write(tmp_path / "reference.case.csv", KIT_HEADER + row + "\n")
    with pytest.raises(HistogramError, match=words):
        kit_samples(path, SMALL)


def test_repeated_kit_row_beyond_the_library_groups_fails(tmp_path):
    row = "case_inv,A-Y,combinational,cell_rise,0 0,20,16\n"
    path = write(tmp_path / "reference.case.csv", KIT_HEADER + row + row)
    with pytest.raises(HistogramError, match="has 1 combinational timing groups of this arc holding this value, "
                                             "and this is row 2"):
        kit_samples(path, SMALL)


@pytest.mark.parametrize("text, words", [
    (KIT_HEADER + "case_inv,A-Y,combinational,cell_rise,0 0,2x0,16\n", "own_ps '2x0' is not a number"),
    (KIT_HEADER + "case_inv,A-Y,combinational,cell_rise,0 0,20,\n", "does not fill"),
    ("cell,arc,timing_type,table,index,own_ps\ncase_inv,A-Y,combinational,cell_rise,0 0,20\n", "no column kit_ps"),
    ("cell,arc,table,index,own_ps,kit_ps\ncase_inv,A-Y,cell_rise,0 0,20,16\n", "no column timing_type"),
    (KIT_HEADER, "holds no entry"),
])
def test_missing_or_garbled_kit_file_fails(tmp_path, text, words):
    path = write(tmp_path / "reference.case.csv", text)
    with pytest.raises(ReferenceError, match=words):
        kit_samples(path, SMALL)


def test_missing_library_fails(tmp_path):
    with pytest.raises(HistogramError, match="case.lib is missing"):
        kit_samples(KIT, tmp_path / "case.lib")


def test_signoff_folder_without_a_reference_fails(tmp_path):
    with pytest.raises(HistogramError, match="no models/reference.CORNER.csv"):
        reference_files(tmp_path)
    (tmp_path / "models").mkdir()
    shutil.copy(KIT, tmp_path / "models" / "reference.case_tt.csv")
    assert reference_files(tmp_path) == {"case_tt": tmp_path / "models" / "reference.case_tt.csv"}


# --- Files -------------------------------------------------------------------

def test_points_past_the_end_edges_fall_in_the_end_bins():
    counts, outside = bin_counts(np.array([-40.5, -40.0, -39.9, 39.9, 40.0, 40.5]), KIT_EDGES)
    assert outside == 2
    assert (counts[0], counts[-1], counts.sum()) == (3, 3, 6)


def test_edges_are_fixed():
    assert (HELD_OUT_EDGES[0], HELD_OUT_EDGES[-1], HELD_OUT_EDGES.size) == (-5.0, 5.0, 201)
    assert (KIT_EDGES[0], KIT_EDGES[-1], KIT_EDGES.size) == (-40.0, 40.0, 161)


def test_set_files_are_written(tmp_path):
    samples = held_out_samples(read_points(HELD_OUT))
    rows = write_set(tmp_path / "histograms", "heldout.tt_000C_1v65", samples, HELD_OUT_EDGES)

    with open(tmp_path / "histograms" / "heldout.tt_000C_1v65.samples.csv", newline="") as stream:
        written = list(csv.DictReader(stream))
    assert len(written) == len(samples)
    assert written[0]["class"] == "positive_unate fall slew"
    assert float(written[0]["error_pct"]) == pytest.approx(-5.0)
    assert float(written[0]["share"]) == pytest.approx(1.0)

    with open(tmp_path / "histograms" / "heldout.tt_000C_1v65.percentiles.csv", newline="") as stream:
        spread = list(csv.DictReader(stream))
    assert [row["class"] for row in spread] == [row.arc_class.label for row in rows]
    assert float(spread[1]["p90_abs_pct"]) == pytest.approx(7.6)

    image = (tmp_path / "histograms" / "heldout.tt_000C_1v65.png").read_bytes()
    assert image.startswith(b"\x89PNG\r\n\x1a\n") and len(image) > 1000


def test_kit_set_leaves_the_share_empty(tmp_path):
    write_set(tmp_path, "kit.case_tt", kit_samples(KIT, SMALL), KIT_EDGES)
    with open(tmp_path / "kit.case_tt.samples.csv", newline="") as stream:
        assert {row["share"] for row in csv.DictReader(stream)} == {""}
    assert (tmp_path / "kit.case_tt.png").is_file()


def test_set_name_with_a_folder_fails(tmp_path):
    with pytest.raises(HistogramError, match="not a plain file name"):
        write_set(tmp_path, "kit/case", kit_samples(KIT, SMALL), KIT_EDGES)


def test_markdown_table():
    lines = markdown_table(percentiles(held_out_samples(read_points(HELD_OUT))))
    assert lines[0].startswith("| class | points | median abs (%) |")
    assert lines[3] == "| negative_unate rise delay | 5 | 3.00 | 7.60 | 9.76 | 10.00 | +2.00 |"
    assert len(lines) == 5


# --- Command -----------------------------------------------------------------

CONFIG = '''kit       = "sky130A"
library   = "sky130_fd_sc_hd"
reference = "tt_025C_1v80"
output    = "out"
cells     = ["inv_1"]

[[corner]]
name    = "case_tt"
process = "tt"
vdd     = 1.80
temp    = 25
'''


def test_command_writes_the_kit_sets(tmp_path):
    write(tmp_path / "case.toml", CONFIG)
    (tmp_path / "out" / "lib").mkdir(parents=True)
    shutil.copy(SMALL, tmp_path / "out" / "lib" / "case_tt.lib")
    (tmp_path / "signoff" / "models").mkdir(parents=True)
    shutil.copy(KIT, tmp_path / "signoff" / "models" / "reference.case_tt.csv")

    result = tavis("histograms", "case.toml", "--signoff", "signoff", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "case.toml: no held-out corner"
    assert lines[1] == "kit.case_tt: out/histograms/kit.case_tt.png"
    assert "| negative_unate fall slew | 1 | 37.00 | 37.00 | 37.00 | 37.00 | +37.00 |" in lines
    for suffix in ("samples.csv", "percentiles.csv", "png"):
        assert (tmp_path / "out" / "histograms" / f"kit.case_tt.{suffix}").is_file()


def test_command_without_a_reference_fails(tmp_path):
    write(tmp_path / "case.toml", CONFIG)
    (tmp_path / "signoff" / "models").mkdir(parents=True)
    result = tavis("histograms", "case.toml", "--signoff", "signoff", cwd=tmp_path)
    one_line_error(result, "tavis histograms:", "signoff: no models/reference.CORNER.csv")
    assert not (tmp_path / "out").exists()


def test_command_without_the_written_library_fails(tmp_path):
    write(tmp_path / "case.toml", CONFIG)
    (tmp_path / "signoff" / "models").mkdir(parents=True)
    shutil.copy(KIT, tmp_path / "signoff" / "models" / "reference.case_tt.csv")
    result = tavis("histograms", "case.toml", "--signoff", "signoff", cwd=tmp_path)
    one_line_error(result, "tavis histograms:", "out/lib/case_tt.lib is missing")
