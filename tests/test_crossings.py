import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))

import crossings  # noqa: E402

CONFIG = '''
[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 100
cap = "bcs"

[[spec]]
name = "read_access"
figure = "access.read_access_ns"
max = 3.0
unit = "ns"

[[spec]]
name = "offset"
figure = "saoffset.offset_mv"
min = -15
max = 15
unit = "mV"
'''

VERDICT = "| Row | Limit | Worst |\n|---|---|---|\n| Read access | at most 3 | 2.6 |\n"


def write(tmp_path, values, verdict=VERDICT):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "table.md").write_text(verdict)
    return [tmp_path / name for name in ("crossings.toml", "values.csv", "table.md")]


ALL = ("read_access,cold,2.657,ns,schematic\n"
       "read_access,hot,2.469,ns,schematic\n"
       "offset,cold,0.1,mV,schematic\n"
       "offset,hot,-0.1,mV,schematic\n")


def test_every_figure_and_the_verdict_are_written(tmp_path):
    text = crossings.table(*write(tmp_path, ALL))
    assert "| read_access | cold | 2.657 | at most 3 | ns | schematic |" in text
    assert "| offset | hot | -0.1 | -15 to 15 | mV | schematic |" in text
    assert "| hot | ff | 1.08 | 100 | bcs |" in text
    assert "| cold | ss | 1.08 | -20 | typ |" in text
    assert text.rstrip().endswith("| Read access | at most 3 | 2.6 |")


def test_a_missing_figure_fails(tmp_path):
    values = "\n".join(ALL.splitlines()[:3]) + "\n"
    with pytest.raises(crossings.CrossingsError, match="offset at hot"):
        crossings.table(*write(tmp_path, values))


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="unknown"):
        crossings.table(*write(tmp_path, ALL + "offset,warm,0.2,mV,schematic\n"))


def test_no_figures_fail(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="no figures"):
        crossings.table(*write(tmp_path, ""))


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.table(*write(tmp_path, ALL.replace("2.469", "abc")))


def test_a_verdict_that_is_no_table_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="not a table"):
        crossings.table(*write(tmp_path, ALL, verdict="SIGNOFF ERROR\n"))
