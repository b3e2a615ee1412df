import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
sys.dont_write_bytecode = True
import sequencer_flow  # noqa: E402


def copy_sources(folder, design):
    folder.mkdir(parents=True)
    for source in (ROOT / "flow" / design.config, ROOT / "flow" / f"{design.name}.sdc",
                   ROOT / "rtl" / f"{design.name}.sv"):
        (folder / source.name).write_bytes(source.read_bytes())


def test_a_route_from_this_revision_is_taken(tmp_path):
    design = sequencer_flow.SEQUENCER
    copy_sources(tmp_path / "design" / design.name, design)
    sequencer_flow.check_sources(tmp_path, design)


def test_a_route_from_other_sources_is_refused(tmp_path):
    design = sequencer_flow.SEQUENCER
    folder = tmp_path / "design" / design.name
    copy_sources(folder, design)
    sdc = folder / f"{design.name}.sdc"
    sdc.write_text(sdc.read_text().replace("-max 4.5", "-max 3.0"))
    with pytest.raises(sequencer_flow.FlowError, match="make sequencer"):
        sequencer_flow.check_sources(tmp_path, design)


def test_a_missing_route_is_refused(tmp_path):
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.check_sources(tmp_path, sequencer_flow.SLEEPCTL)
    with pytest.raises(sequencer_flow.FlowError, match="6_final.v"):
        sequencer_flow.routed(tmp_path, sequencer_flow.SLEEPCTL)


def test_unknown_arguments_fail(capsys):
    assert sequencer_flow.main(["sequencer_flow.py", "--fast"]) == 2
    assert "unknown arguments" in capsys.readouterr().err
