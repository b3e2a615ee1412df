import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

from extracted_core import flat_core  # noqa: E402
import sweep_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sweeps"
SWEEP = sweep_table.SWEEPS["sensestep"]


@pytest.fixture
def run(tmp_path):
    """The recorded case with the extracted core's netlist in every run folder."""
    out = tmp_path / "sensestep"
    shutil.copytree(CASES / "sensestep", out)
    core = flat_core()
    for folder in (out / "spec" / "access").iterdir():
        (folder / "cells.spice").write_text(core)
    return out


def write(run):
    return sweep_table.table(SWEEP, run, CASES / "limits.toml")


def drop_lines(path, text):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if text not in line))


def test_recorded_case_gives_the_expected_table(run):
    text, missing = write(run)
    assert missing == []
    assert text == (CASES / "sense_step.md").read_text()


def test_main_writes_the_table(run, tmp_path):
    target = tmp_path / "sense_step.md"
    assert sweep_table.main(["sensestep", str(run), str(target), "--limits", str(CASES / "limits.toml")]) == 0
    assert target.read_text() == (CASES / "sense_step.md").read_text()


def test_missing_point_is_shown_and_fails(run, tmp_path):
    drop_lines(run / "spec" / "values.csv", "sense_step=5.0")
    for folder in (run / "spec" / "access").glob("ss_sense_step_5.0*"):
        shutil.rmtree(folder)
    text, missing = write(run)
    assert "| 5 | missing | missing | missing | missing | missing | missing |" in text
    assert "| 4 | 4 | 3.792 | 3.907 | 701.3 | 677.5 | 0.861 |" in text
    assert len(missing) == 6
    assert "- sense_step = 5, temp = 100, Control delay (ns): no run folder" in text

    target = tmp_path / "sense_step.md"
    assert sweep_table.main(["sensestep", str(run), str(target), "--limits", str(CASES / "limits.toml")]) == 1
    assert "missing" in target.read_text()


def test_row_without_values_is_missing_with_its_folder(run):
    drop_lines(run / "spec" / "values.csv", "bitline_split")
    text, missing = write(run)
    assert "| 2 | 2 | 2.542 | 2.657 | missing | missing | 0.861 |" in text
    assert "no bitline_split in values.csv (see ss_sense_step_2.0_temp_100)" in text
    assert len(missing) == 8


def test_figure_missing_from_post_log(run):
    drop_lines(run / "spec" / "access" / "ss_sense_step_3.0_temp_100" / "post.log", "control_delay_ns")
    text, missing = write(run)
    assert "| 3 | 3 | 3.167 | 3.282 | 512.9 | 488.0 | missing |" in text
    assert missing == ["sense_step = 3, temp = 100, Control delay (ns): "
                       "no control_delay_ns in ss_sense_step_3.0_temp_100/post.log"]


def test_post_script_messages_are_kept(run):
    log = run / "spec" / "access" / "ss_sense_step_2.0_temp_100" / "post.log"
    log.write_text(log.read_text() + "cycle 1 (read word 31): dout 11111110, expected 11111111\n")
    text, _ = write(run)
    assert "- sense_step = 2, temp = 100: cycle 1 (read word 31): dout 11111110, expected 11111111" in text


@pytest.mark.parametrize("old, new", [
    ("2.6571", "2.65x1"),
    ("266.4", "nan"),
    ("ss sense_step=2.0 temp=-20", "ss sense_step temp=-20"),
    (",2.5422,ns", ",,ns"),
])
def test_garbled_value_fails(run, old, new):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(sweep_table.SweepError):
        write(run)


def test_garbled_post_log_value_fails(run):
    log = run / "spec" / "access" / "ss_sense_step_4.0_temp_100" / "post.log"
    log.write_text(log.read_text().replace("0.861", "0.8.61"))
    with pytest.raises(sweep_table.SweepError, match="not a number"):
        write(run)


@pytest.mark.parametrize("header", ["row,where,unit,netlist", "row,value,unit,netlist", "where,value,unit,netlist"])
def test_missing_column_fails(run, header):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    kept = [lines[0].split(",").index(name) for name in header.split(",")]
    body = [",".join(line.split(",")[index] for index in kept) for line in lines[1:]]
    path.write_text("\n".join([header] + body) + "\n")
    with pytest.raises(sweep_table.SweepError, match="no column"):
        write(run)


def test_short_line_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "bitline_split,ss sense_step=6.0\n")
    with pytest.raises(sweep_table.SweepError, match="fields"):
        write(run)


def test_missing_values_file_fails(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(sweep_table.SweepError, match="no such file"):
        write(run)


def test_setting_that_did_not_reach_the_pins_fails(run):
    log = run / "spec" / "access" / "ss_sense_step_4.0_temp_100" / "post.log"
    log.write_text(log.read_text().replace("sense_step = 4", "sense_step = 2"))
    with pytest.raises(sweep_table.SweepError, match="asked for 4"):
        write(run)


def test_setting_is_checked_in_every_run_folder(run):
    log = run / "spec" / "access" / "ss_sense_step_5.0_temp_-20" / "post.log"
    log.write_text(log.read_text().replace("sense_step = 5", "sense_step = 2"))
    with pytest.raises(sweep_table.SweepError, match="temp_-20: sense_step = 2, but the sweep asked for 5"):
        write(run)


def test_schematic_core_fails(run):
    folder = run / "spec" / "access" / "ss_sense_step_2.0_temp_-20"
    (folder / "cells.spice").write_text(".subckt hc_core bl0\nxcell_0_0 bl0 hc_bitcell\n.ends\n")
    with pytest.raises(sweep_table.SweepError, match="not the extracted core"):
        write(run)


def test_sequencer_without_kit_cells_fails(run):
    deck = run / "spec" / "access" / "ss_sense_step_3.0_temp_100" / "run.sp"
    deck.write_text(deck.read_text().replace("sg13g2_", "rtl_"))
    with pytest.raises(sweep_table.SweepError, match="routed hc_sequencer"):
        write(run)


def test_unknown_run_folder_fails(run):
    (run / "spec" / "access" / "ss_vdd_1.2").mkdir()
    with pytest.raises(sweep_table.SweepError, match="not a run folder"):
        write(run)


def test_leakage_sweep(tmp_path):
    out = tmp_path / "leakagetemp"
    core = flat_core()
    values = ["row,where,value,unit,netlist"]
    for temp, current in ((-20, 0.0412), (27, 0.3187), (100, 5.2093)):
        folder = out / "spec" / "leakage" / f"ff_temp_{temp:.1f}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(core)
        shutil.copy(CASES / "sensestep" / "spec" / "access" / "ss_sense_step_2.0_temp_100" / "run.sp", folder)
        (folder / "post.log").write_text(f"awake_per_bit_na = {current * 3:.4f}\n"
                                         f"array_ua = {current * 0.1:.4f}\nperiphery_ua = {current * 0.1:.4f}\n"
                                         f"sequencer_ua = {current * 0.056:.4f}\nleakage_per_bit_na = {current:.4f}\n")
        values.append(f"leakage_per_bit,ff temp={temp:.1f},{current},nA,layout")
    (out / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    text, missing = sweep_table.table(sweep_table.SWEEPS["leakagetemp"], out, CASES / "limits.toml")
    assert missing == []
    assert "ff (ff devices, 1.32 V, bcs passives)" in text
    assert "| -20 | 0.041 | 0.124 | 0.011 | 0.004 | 0.004 | 0.002 |" in text
    assert "| 100 | 5.209 | 15.628 | 1.334 | 0.521 | 0.521 | 0.292 |" in text
