import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import check_extracted  # noqa: E402
import core_loads  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from extracted_core import array_core  # noqa: E402

PORTS = "bl0 blb0 wl0 precharge_b vdd vss"


def flat_core(devices=check_extracted.DEVICES, junctions="ad=76f pd=0.78u as=83f ps=0.88u", capacitors=2):
    lines = [f".subckt hc_core {PORTS}"]
    for index in range(devices):
        lines.append(f"X{index} vss xcell_0_0_q xcell_0_0_qb vss sg13_lv_nmos {junctions} w=0.4u l=0.13u")
    for index in range(capacitors):
        lines.append(f"Cw{index} bl0 vss 1.5e-16")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def schematic_core():
    return f".subckt hc_core {PORTS}\nxcell_0_0 bl0 blb0 wl0 vdd vss hc_bitcell\n.ends hc_core\n"


def run_folders(root, core, loads=False):
    for bench in check_extracted.BENCHES:
        for corner in ("tt", "ss"):
            folder = root / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(core)
            (folder / "run.sp").write_text(f"* run\n.param vdd=1.2\n.param core_loads={int(loads)}\n")
    return root


def loads_folders(root, loads_lines=None):
    """Run folders whose cells file includes a derived hc_core_loads, as signoff writes them."""
    lines = loads_lines if loads_lines is not None else core_loads.derive(array_core())
    derived = root / "hc_core_loads.spice"
    derived.write_text("* derived\n" + "\n".join(lines) + "\n")
    runs = root / "spec"
    run_folders(runs, f'.include "{derived}"\n' + array_core(), loads=True)
    return runs


def test_flat_core_with_junctions_passes(tmp_path, capsys):
    check_extracted.main(run_folders(tmp_path, flat_core(capacitors=3)))
    assert f"all {2 * len(check_extracted.BENCHES)} run folders" in capsys.readouterr().out


@pytest.mark.parametrize("core, reason", [
    (schematic_core(), "schematic"),
    (flat_core(devices=check_extracted.DEVICES - 1), "MOS"),
    (flat_core(junctions="ad=0 pd=0 as=0 ps=0"), "junction"),
    (flat_core(junctions="w=1u"), "junction"),
    (flat_core(capacitors=0), "capacitance"),
    (".subckt hc_core bl0\nX0 a b c d sg13_lv_nmos\n", "no complete"),
    ("* garbled\n", "no complete"),
])
def test_other_cores_fail(tmp_path, core, reason):
    with pytest.raises(check_extracted.CheckError, match=reason):
        check_extracted.main(run_folders(tmp_path, core))


def test_one_bad_folder_fails_the_run(tmp_path):
    root = run_folders(tmp_path, flat_core())
    (root / "access" / "ss" / "cells.spice").write_text(schematic_core())
    with pytest.raises(check_extracted.CheckError, match="access/ss"):
        check_extracted.main(root)


def test_a_missing_bench_fails(tmp_path):
    root = run_folders(tmp_path, flat_core())
    for folder in (root / "power").iterdir():
        for name in ("cells.spice", "run.sp"):
            (folder / name).unlink()
        folder.rmdir()
    with pytest.raises(check_extracted.CheckError, match="power"):
        check_extracted.main(root)


def test_a_missing_netlist_fails(tmp_path):
    root = run_folders(tmp_path, flat_core())
    (root / "leakage" / "tt" / "cells.spice").unlink()
    with pytest.raises(OSError):
        check_extracted.main(root)


def test_loads_derived_from_the_run_core_pass(tmp_path, capsys):
    check_extracted.main(loads_folders(tmp_path))
    folders = 2 * len(check_extracted.BENCHES)
    assert f"hc_core_loads derived from the run's own hc_core in {folders}" in capsys.readouterr().out


def test_loads_that_differ_from_the_run_core_fail(tmp_path):
    lines = core_loads.derive(array_core())
    changed = [line.replace("w=0.3u", "w=0.35u", 1) if index == 5 else line for index, line in enumerate(lines)]
    with pytest.raises(check_extracted.CheckError, match="not the one derived"):
        check_extracted.main(loads_folders(tmp_path, changed))


def test_loads_missing_from_the_run_fail(tmp_path):
    runs = run_folders(tmp_path, array_core(), loads=True)
    with pytest.raises(check_extracted.CheckError, match="no .subckt hc_core_loads"):
        check_extracted.main(runs)


def test_a_run_deck_without_core_loads_fails(tmp_path):
    root = run_folders(tmp_path, flat_core())
    (root / "access" / "tt" / "run.sp").write_text("* run\n.param vdd=1.2\n")
    with pytest.raises(check_extracted.CheckError, match="core_loads"):
        check_extracted.main(root)


def test_a_run_without_the_clockstop_bench_fails(tmp_path):
    root = run_folders(tmp_path, flat_core())
    for folder in (root / "clockstop").iterdir():
        for name in ("cells.spice", "run.sp"):
            (folder / name).unlink()
        folder.rmdir()
    with pytest.raises(check_extracted.CheckError, match="no run folder for clockstop"):
        check_extracted.main(root)
