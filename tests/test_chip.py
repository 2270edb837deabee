from pathlib import Path

import pytest

from aalder import chip

ROOT = Path(__file__).parent.parent
TEXT = (Path(__file__).parent / "cases" / "chip_signoff.txt").read_text()


def config():
    return (ROOT / "signoff" / "aalder.limits.toml").read_text() + (ROOT / "signoff" / "aalder.toml").read_text()


def test_figures_come_from_the_summary_line():
    figures = chip.bench_figures(TEXT)
    assert figures["tpg_us"] == pytest.approx(4.9415)
    assert figures["vload_early_v"] == pytest.approx(0.011053)
    assert figures["pg_sleep_min_v"] == pytest.approx(-3.098e-6)


def test_a_missing_or_garbled_summary_fails():
    with pytest.raises(chip.ChipError):
        chip.bench_figures(TEXT.replace("chip tt:", "chip ff_hot:"))
    with pytest.raises(chip.ChipError):
        chip.bench_figures(TEXT.replace("tpg_us=4.9415", "tpg_us=fast"))


def test_rows_keep_signoff_verdicts():
    rows = {name: (value, unit, limit, words) for name, value, unit, limit, words in chip.judged_rows(TEXT)}
    assert rows["load_held_off"] == (pytest.approx(0.01105295), "V", "at least -0.1, at most 0.1", "met on the schematic")
    assert rows["load_off_asleep"][3] == "missed on the schematic"
    assert len(rows) == 4


def test_an_unreadable_row_line_fails():
    with pytest.raises(chip.ChipError):
        chip.judged_rows(TEXT.replace("row function, met on the schematic: 1.895272 V", "row function, met: about two volts"))
    with pytest.raises(chip.ChipError):
        chip.judged_rows("chip tt: vload_v=1.9\n")


def test_the_chip_rows_are_found_in_the_configuration():
    assert chip.row_figures(config()) == {"function_tt": "vload_v", "function": "vload_v",
                                          "load_held_off": "vload_early_v", "load_off_asleep": "vload_sleep_v"}


def test_table_marks_the_missed_row_and_only_it():
    lines = chip.table(chip.bench_figures(TEXT), chip.judged_rows(TEXT), chip.row_figures(config()))
    missed = [line for line in lines if " NO " in line]
    assert len(missed) == 1 and "load_off_asleep" in missed[0] and "0.2534" in missed[0]
    held = [line for line in lines if " yes " in line]
    assert len(held) == 3
    assert not any("_v " in line or "_us " in line for line in lines[1:])


def test_table_fails_on_a_figure_it_cannot_name_or_find():
    figures = chip.bench_figures(TEXT)
    rows = chip.judged_rows(TEXT)
    with pytest.raises(chip.ChipError):
        chip.table({name: value for name, value in figures.items() if name != "droop_mv"}, rows, chip.row_figures(config()))
    with pytest.raises(chip.ChipError):
        chip.table(figures, rows, chip.row_figures(config()) | {"load_held_off": "vload_peak_v"})
