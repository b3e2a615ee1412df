import json
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT))

from extracted_core import flat_core  # noqa: E402
import march  # noqa: E402
import march_record  # noqa: E402
import post_march  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "march"
IC = re.compile(r"\.ic v\(xsram\.xcore\.xcell_(\d+)_(\d+)_q\)=\{(\d)\*vdd\} "
                r"v\(xsram\.xcore\.xcell_(\d+)_(\d+)_qb\)=\{(\d)\*vdd\}")


# Checkerboard

def test_checkerboard_cells_alternate_along_rows_and_columns():
    for row in range(stimulus.ROWS):
        for column in range(2 * stimulus.BITS):
            value = march.checkerboard_cell(row, column)
            assert value == (row + column) % 2
            if column + 1 < 2 * stimulus.BITS:
                assert march.checkerboard_cell(row, column + 1) != value
            if row + 1 < stimulus.ROWS:
                assert march.checkerboard_cell(row + 1, column) != value


def test_checkerboard_word_is_all_ones_where_row_plus_phase_is_odd():
    for word in range(march.WORDS):
        row, phase = word >> 1, word & 1
        assert march.checkerboard_word(word) == (0xFF if (row + phase) % 2 else 0x00)
        cells = stimulus.word_cells(word, march.checkerboard_word(word))
        assert all(value == march.checkerboard_cell(row, column) for (row, column), value in cells.items())
    assert [march.checkerboard_word(word) for word in range(4)] == [0x00, 0xFF, 0xFF, 0x00]


# The march

def test_march_has_nine_operations_on_every_word():
    accesses = march.march()
    assert len(accesses) == 288
    assert [access.march_cycle for access in accesses] == list(range(288))
    for word in range(march.WORDS):
        assert sum(access.cycle.word == word for access in accesses) == 9


def test_every_word_is_written_and_read_in_both_orders():
    orders = {name: order for name, order, _ in march.ELEMENTS}
    done = {(operation, order): set() for operation in ("read", "write") for order in ("up", "down")}
    for access in march.march():
        done[(access.cycle.operation, orders[access.element])].add(access.cycle.word)
    assert all(words == set(range(march.WORDS)) for words in done.values())


def test_elements_run_their_words_in_address_order():
    accesses = march.march()
    for name, order, operations in march.ELEMENTS:
        words = [access.cycle.word for access in accesses if access.element == name][::len(operations)]
        assert words == (list(range(32)) if order == "up" else list(range(31, -1, -1)))


def test_every_read_expects_what_the_march_wrote():
    contents = march.power_up()
    for access in march.march():
        if access.cycle.operation == "read":
            assert march.word_data(contents, access.cycle.word) == access.cycle.data
        contents = march.apply(contents, [access])


def test_every_write_flips_its_cells():
    contents = march.power_up()
    for access in march.march():
        if access.cycle.operation == "write":
            assert march.word_data(contents, access.cycle.word) == access.cycle.data ^ 0xFF
        contents = march.apply(contents, [access])


# Chunks

def test_chunks_cover_the_march_in_order_within_the_cycle_limit():
    chunks = march.chunks()
    assert len(chunks) >= 8
    assert all(len(chunk.accesses) <= 36 for chunk in chunks)
    steps = [access for chunk in chunks for access in chunk.accesses if access.element != "lead-in"]
    assert steps == march.march()
    assert len(steps) == 288


def test_lead_in_reads_make_every_first_read_move_dout():
    for chunk in march.chunks():
        reads = [access for access in chunk.accesses if access.cycle.operation == "read"]
        if not reads:
            continue
        assert reads[0].cycle.data ^ march.INITIAL_DOUT == 0xFF
        if reads[0].element == "lead-in":
            assert chunk.accesses[0] is reads[0]
            assert reads[1].cycle.data == reads[0].cycle.data ^ 0xFF
            assert reads[0].cycle.word >> 1 == reads[1].cycle.word >> 1
    assert sum(access.element == "lead-in" for chunk in march.chunks() for access in chunk.accesses) == 3


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("march")
    return folder, march.write(folder)


def ic_state(path):
    state = {}
    for line in path.read_text().splitlines():
        if not line.startswith(".ic v(xsram.xcore"):
            continue
        match = IC.fullmatch(line)
        assert match, line
        row, column, q, row_b, column_b, qb = (int(text) for text in match.groups())
        assert (row, column) == (row_b, column_b) and q + qb == 1
        state[(row, column)] = q
    return state


def test_every_chunk_starts_from_what_the_elements_before_it_leave(written):
    folder, chunks = written
    contents = march.power_up()
    accesses = march.march()
    done = 0
    for chunk in chunks:
        assert ic_state(folder / f"{chunk.name}_stimulus.sp") == contents
        steps = [access for access in chunk.accesses if access.element != "lead-in"]
        assert steps == accesses[done:done + len(steps)]
        for access in chunk.accesses:
            if access.cycle.operation == "read":
                assert march.word_data(contents, access.cycle.word) == access.cycle.data
        contents = march.apply(contents, steps)
        done += len(steps)
        assert chunk.end == contents
    assert done == 288


def test_expected_data_matches_the_chunks(written):
    folder, chunks = written
    setup = json.loads((folder / march.EXPECTED).read_text())
    assert [entry["name"] for entry in setup["chunks"]] == [chunk.name for chunk in chunks]
    for entry, chunk in zip(setup["chunks"], chunks):
        assert [(cycle["operation"], cycle["word"], cycle["data"]) for cycle in entry["cycles"]] == [
            (access.cycle.operation, access.cycle.word, access.cycle.data) for access in chunk.accesses]
        assert entry["start"] == march.state_rows(chunk.start)
        assert entry["end"] == march.state_rows(chunk.end)
    for before, after in zip(setup["chunks"], setup["chunks"][1:]):
        assert before["end"] == after["start"]


def test_decks_run_their_own_stimulus_to_the_last_cycle(written):
    folder, chunks = written
    for chunk in chunks:
        deck = (folder / f"{chunk.name}.sp").read_text()
        assert deck.startswith(f"* {chunk.name}: ")
        assert f".include {folder.as_posix()}/{chunk.name}_stimulus.sp" in deck
        assert "d_cosim" in deck and f"wrdata {chunk.name}.dat" in deck and f"> {chunk.name}_state.txt" in deck
        assert all(node in deck for node in march.state_nodes())
        text = (folder / f"{chunk.name}_stimulus.sp").read_text()
        stop = float(re.search(r"\.param stop_time=(\S+)", text)[1])
        assert stop == pytest.approx(stimulus.stop_time(chunk.cycles), abs=1e-15)
        pattern = stimulus.stimulus(f"{chunk.name} stimulus", chunk.cycles, chunk.start, clk8_pin=False)
        assert text.partition("\n")[2] == pattern.partition("\n")[2]
        assert text.count(".ic v(xsram.xio.xlatch") == stimulus.BITS


def test_configuration_and_make_fragment_name_every_chunk():
    names = [chunk.name for chunk in march.chunks()]
    setup = tomllib.loads((ROOT / "records" / "march.toml").read_text())
    assert [bench["name"] for bench in setup["bench"]] == names
    assert all(bench["deck"] == f"build/march/{bench['name']}.sp" for bench in setup["bench"])
    assert [spec["figure"] for spec in setup["spec"]] == [f"{name}.failures" for name in names]
    assert all(spec["max"] == 0 for spec in setup["spec"])
    assert [corner["name"] for corner in setup["corner"]] == ["tt"]
    fragment = (ROOT / "records" / "march.mk").read_text()
    listed = re.search(r"MARCH_CHUNKS := \$\(foreach chunk,([\d ]+),march_\$\(chunk\)\)", fragment)
    assert [f"march_{number}" for number in listed[1].split()] == names


# Post script

def state_text(rows, vdd=1.2, last=1e-7, change=None):
    lines = [f"time[last] = {last:.6e}"]
    for row, text in enumerate(rows):
        for column, value in enumerate(text):
            q = vdd * int(value)
            if change and (row, column) == change[0]:
                q = change[1]
            lines.append(f"v(xsram.xcore.xcell_{row}_{column}_q)[last] = {q:.6e}")
            lines.append(f"v(xsram.xcore.xcell_{row}_{column}_qb)[last] = {vdd - q:.6e}")
    return "\n".join(lines) + "\n"


def test_post_reads_the_final_state_and_finds_a_wrong_cell(tmp_path):
    rows = march.state_rows(march.power_up())
    path = tmp_path / "state.txt"
    path.write_text(state_text(rows))
    nodes, last = post_march.final_state(path)
    assert last == pytest.approx(1e-7) and len(nodes) == 512
    assert post_march.wrong_cells(nodes, rows, 1.2) == []
    path.write_text(state_text(rows, change=((3, 4), 0.6)))
    wrong = post_march.wrong_cells(*[post_march.final_state(path)[0], rows, 1.2])
    assert [(row, column) for row, column, *_ in wrong] == [(3, 4)]


def test_post_fails_on_a_missing_cell_or_a_garbled_line(tmp_path):
    rows = march.state_rows(march.power_up())
    path = tmp_path / "state.txt"
    path.write_text("".join(line + "\n" for line in state_text(rows).splitlines() if "xcell_7_7_qb" not in line))
    with pytest.raises(MeasureError, match="cell 7, 7"):
        post_march.wrong_cells(post_march.final_state(path)[0], rows, 1.2)
    path.write_text(state_text(rows) + "Error: no such vector\n")
    with pytest.raises(MeasureError, match="not a node value"):
        post_march.final_state(path)
    with pytest.raises(MeasureError, match="no such file"):
        post_march.final_state(tmp_path / "absent.txt")


def test_post_takes_the_chunk_from_the_run_folder(tmp_path):
    folder = tmp_path / "spec" / "march_4" / "tt"
    folder.mkdir(parents=True)
    assert post_march.chunk_name(folder) == "march_4"
    with pytest.raises(MeasureError, match="not a run folder"):
        post_march.chunk_name(tmp_path)


# Record

@pytest.fixture
def case(tmp_path):
    """The hand-written case with the extracted core's netlist in every run folder."""
    shutil.copytree(CASES, tmp_path / "march")
    core = flat_core()
    for folder in (tmp_path / "march" / "sim" / "spec").glob("*/tt"):
        (folder / "cells.spice").write_text(core)
    return tmp_path / "march"


def write_record(case, target):
    return march_record.main([str(case), str(case / "sim"), str(target), "--config", str(case / "march.toml")])


def post_log(case, chunk):
    return case / "sim" / "spec" / chunk / "tt" / "post.log"


def test_record_lists_every_failure(case, tmp_path):
    target = tmp_path / "march.md"
    assert write_record(case, target) == 0
    text = target.read_text()
    assert "`signoff sim records/march.toml march_0 march_1 --corner tt --out build/march/sim -j 8`" in text
    assert "Corner tt (tt devices, 1.20 V, 27 C), netlist: the extracted core with the sequencer RTL co-simulated." in text
    assert "| march_0 | lead-in read, M1 words 0 to 0 | 2 | 2 | 2 | 0 | pass |" in text
    assert "| march_1 | M2 words 0 to 0, M3 words 0 to 0 | 2 | 1 | 1 | 4 | 2 bits, 1 wordline counts, 1 cells |" in text
    assert "4 failures in the 2 chunks." in text
    assert "| march_1 | 1 | 96 | M3 | 0 | 11111111 | 1111x110 |" in text
    assert "| march_1 | 0 | 64 | M2 | 0 | write | 2 |" in text
    assert "| march_1 | 0 | 0 | 0 | 0 | 1 | 0.012 | 1.190 |" in text


def test_record_states_no_failure(case, tmp_path):
    post_log(case, "march_1").write_text(
        "reads = 1\nwrong_bits = 0\nwordline_faults = 0\nwrong_cells = 0\nfailures = 0\n")
    target = tmp_path / "march.md"
    assert write_record(case, target) == 0
    text = target.read_text()
    assert "No failure in any of the 2 chunks: 3 reads, 4 accesses each with one wordline" in text
    assert "| Chunk | Cycle |" not in text


def test_chunk_without_a_run_folder_is_not_run_and_fails(case, tmp_path):
    shutil.rmtree(case / "sim" / "spec" / "march_0")
    target = tmp_path / "march.md"
    assert write_record(case, target) == 1
    text = target.read_text()
    assert "| march_0 | lead-in read, M1 words 0 to 0 | 2 | 2 | 2 | not run | not run |" in text
    assert "- march_0: no run folder" in text
    assert "4 failures in the 1 of 2 chunks that ran." in text


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("failures = 0\n", ""), "no failures in post.log"),
    (lambda text: text.replace("wrong_cells = 0", "wrong_cells = nan0"), "not a number"),
    (lambda text: text.replace("reads = 2", "reads = 1"), "1 reads, the chunk has 2"),
    (lambda text: text.replace("failures = 0", "failures = 3"), "not the sum"),
    (lambda text: "wrong read: cycle 1, M1, word 0, expected 00000000, got 00000001\n" + text,
     "do not add up"),
    (lambda text: "wrong read: cycle 5, M1, word 0, expected 00000000, got 00000001\n" + text,
     "cycle 5 is not M1 of word 0"),
    (lambda text: "", "no reads, wrong_bits"),
])
def test_chunk_with_a_bad_post_log_is_not_run(case, tmp_path, change, reason):
    path = post_log(case, "march_0")
    path.write_text(change(path.read_text()))
    target = tmp_path / "march.md"
    assert write_record(case, target) == 1
    assert reason in target.read_text()


def test_chunk_on_the_schematic_core_or_without_the_rtl_is_not_run(case, tmp_path):
    folder = case / "sim" / "spec" / "march_0" / "tt"
    (folder / "cells.spice").write_text(".subckt hc_core bl0 vdd vss\nx1 a b c hc_bitcell\n.ends\n")
    target = tmp_path / "march.md"
    assert write_record(case, target) == 1
    assert "march_0: not the extracted core" in target.read_text()
    (folder / "cells.spice").write_text(flat_core())
    (folder / "run.sp").write_text("* run at tt\n.include cells.spice\n.end\n")
    assert write_record(case, target) == 1
    assert "march_0: run.sp has no co-simulated hc_sequencer RTL" in target.read_text()


def test_record_without_expected_data_fails_and_writes_nothing(case, tmp_path):
    (case / "expected.json").unlink()
    target = tmp_path / "march.md"
    assert write_record(case, target) == 1
    assert not target.exists()


def test_voided_run_names_the_simulator_errors(case, tmp_path):
    folder = case / "sim" / "spec" / "march_0" / "tt"
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Circuit: * run at tt\nError: time reversal (2e-08->1.9e-08) in Icarus Shim VPI!\n")
    target = tmp_path / "march.md"
    assert write_record(case, target) == 1
    assert ("- march_0: no post.log; signoff voids the run on the 1 error lines of its run.log, "
            "the first: 'Error: time reversal (2e-08->1.9e-08) in Icarus Shim VPI!'") in target.read_text()
