# ---------------------------------------------------------------------------
# test_kit.py  Highest supply read from corner file names
# ---------------------------------------------------------------------------
import pytest

from tavis.kit import Kit, KitError


def kit_with(folder, corners):
    kit = Kit("sky130A", "sky130_fd_sc_hd", folder)
    kit.liberty_dir.mkdir(parents=True)
    for corner in corners:
        (kit.liberty_dir / f"{kit.library}__{corner}.lib").touch()
    return kit


def test_highest_supply_skips_a_name_off_the_pattern(tmp_path):
    # the odd name would read as 5 V if it were taken
    kit = kit_with(tmp_path, ["tt_025C_1v80", "ff_n40C_1v95", "tt_100C_5v00_lowleakage"])
    assert kit.highest_supply() == 1.95


@pytest.mark.parametrize("corners, highest", [
    (["ff_n40C_1v95", "ss_100C_1v60"], 1.95),
    (["ff_n40C_1v60", "ss_100C_1v95"], 1.95),
    (["tt_025C_1v80_ccsnoise", "tt_025C_1v79"], 1.80),
])
def test_highest_supply_in_either_order(tmp_path, corners, highest):
    assert kit_with(tmp_path, corners).highest_supply() == highest


@pytest.mark.parametrize("corners", [[], ["tt_100C_5v00_lowleakage", "fast"]])
def test_folder_without_a_corner_fails(tmp_path, corners):
    with pytest.raises(KitError, match="no corner of sky130_fd_sc_hd is installed"):
        kit_with(tmp_path, corners).highest_supply()
