import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))
sys.dont_write_bytecode = True
import standby_split  # noqa: E402

DECK = """* leakage
.subckt hc_io bl0 vdd vvdd vss
xwrite0 din0 write_en dl0 dlb0 vvdd vss hc_writedrv
xmux0 bl0 blb0 bl1 blb1 sel0 sel0_b sel1 sel1_b dl0 dlb0 vdd vss hc_colmux
xcdl0 dl0 vss cparasitic c=1.5f
.ends hc_io
.subckt hc_sram clk vdd_array vdd vdd_seq vss
xbuf_wl_en wl_en wl_eni vvdd vss clear hc_ctlbuf
xcore bl0 wl0 precharge_bi vdd_array vss hc_core
xcwlen wl_eni vss cparasitic c=3f
.ends hc_sram
.tran 20p {stop_time} 0 200p
.control
save time i(vdd_array)
run
.endc
.end
"""


def test_each_block_gets_its_own_meter():
    text, names = standby_split.split_deck(DECK, 35e-9)
    assert "xwrite0 din0 write_en dl0 dlb0 write_drivers__vvdd vss hc_writedrv" in text
    assert "xmux0 bl0 blb0 bl1 blb1 sel0 sel0_b sel1 sel1_b dl0 dlb0 column_mux_wells__vdd vss hc_colmux" in text
    assert "rm_column_mux_wells__vdd vdd column_mux_wells__vdd 1m" in text
    assert "xbuf_wl_en wl_en wl_eni control_buffers__vvdd vss clear hc_ctlbuf" in text
    assert "rm_array_and_precharge_row__vdd_array vdd_array array_and_precharge_row__vdd_array 1m" in text
    # wire loads are not blocks
    assert "xcdl0 dl0 vss cparasitic c=1.5f" in text
    assert sorted(names) == sorted(["write_drivers__vvdd", "column_mux_wells__vdd", "control_buffers__vvdd",
                                    "array_and_precharge_row__vdd_array"])


def test_the_run_stops_after_the_sleep_window_and_measures_both_windows():
    text, names = standby_split.split_deck(DECK, 35e-9)
    assert ".tran 20p 3.5000e-08 0 200p" in text
    assert "@r.xsram.xio.rm_column_mux_wells__vdd[i]" in text
    assert text.count("meas tran awake_") == len(names) == text.count("meas tran asleep_")
    assert "i(vdd_array)" not in text


def test_a_deck_without_its_analysis_fails():
    with pytest.raises(ValueError, match="0 .tran lines"):
        standby_split.split_deck(DECK.replace(".tran 20p {stop_time} 0 200p\n", ""), 35e-9)
