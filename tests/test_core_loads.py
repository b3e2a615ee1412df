import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_loads  # noqa: E402
from extracted_core import array_core  # noqa: E402


def devices(lines):
    return [line.split() for line in lines if line[:1] == "X"]


def test_load_rows_keep_their_access_devices_on_held_nodes():
    lines = core_loads.derive(array_core())
    assert lines[0].startswith(".subckt hc_core_loads bl0 ")
    assert lines[-1] == ".ends hc_core_loads"
    mos = devices(lines)
    assert len(mos) == 16 * 16 * 6 + 48 - 12 * 16 * 4
    access = [fields for fields in mos if fields[1] == "bl3" and fields[2] == "wl5"]
    assert access and access[0][3] == "vdd"
    access_b = [fields for fields in mos if fields[1] == "blb3" and fields[2] == "wl5"]
    assert access_b[0][3] == "vss"
    assert not any("xcell_5_" in " ".join(fields) for fields in mos)


def test_live_rows_are_untouched():
    source = array_core()
    lines = core_loads.derive(source)
    for row in (0, 7, 8, 15):
        kept = [line for line in lines if f"xcell_{row}_4_q " in line + " "]
        original = [line for line in source.splitlines() if f"xcell_{row}_4_q " in line + " "]
        assert kept == original


def test_capacitors_follow_the_held_nodes_and_vanish_when_shorted():
    lines = core_loads.derive(array_core())
    capacitors = [line.split() for line in lines if line[:1] == "C"]
    assert all(first != second for _, first, second, _ in capacitors)
    assert ["Cb" + capacitors[0][0][2:], "bl0", "xcell_0_0_q", "1e-17"] in capacitors
    # cell 1,0: q to qb becomes vdd to vss and stays, q to vdd goes
    names = {fields[0]: fields for fields in capacitors}
    held = [fields for fields in capacitors if fields[1:3] == ["vdd", "vss"]]
    assert len(held) == 12 * 16
    assert not any(fields[1:3] == ["vdd", "vdd"] for fields in names.values())


@pytest.mark.parametrize("text, reason", [
    ("* nothing\n", "no .subckt hc_core"),
    (array_core().replace(".ends hc_core\n", ""), "no .ends"),
    (array_core().replace("Cw6 ", "Cw6 extra "), "capacitor"),
    (array_core().replace("sg13_lv_nmos", "nfet", 1), "device"),
    (array_core().replace("X0 ", "R0 ", 1), "unexpected line"),
])
def test_garbled_cores_fail(text, reason):
    with pytest.raises(core_loads.LoadsError, match=reason):
        core_loads.derive(text)


def test_a_core_with_missing_latch_devices_fails():
    lines = array_core().splitlines()
    lines = [line for line in lines if not line.startswith("X480 ")]
    with pytest.raises(core_loads.LoadsError, match="latch devices"):
        core_loads.derive("\n".join(lines))
