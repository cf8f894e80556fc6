import pytest

from doc import datasheet


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_printed_figures_by_run_folder(tmp_path):
    write(tmp_path / "spec" / "trim" / "tt_temp_27", "run.log", "step_max_mv = 1.82\nnoise\n")
    write(tmp_path / "spec" / "trim" / "ss_cold_temp_27", "post.log", "step_max_mv = 1.80\n")
    write(tmp_path / "spec" / "trim" / "ff_hot_temp_27", "run.log", "step_max_mv = 1.83\nvref_mv = 999.1\n")
    got = datasheet.printed(tmp_path, "trim")
    assert got["tt_temp_27"] == {"step_max_mv": 1.82}
    assert datasheet.spread(got, "step_max_mv") == (1.80, 1.82, 1.83)


def test_a_bench_with_no_runs_or_no_figure_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path, "trim")
    write(tmp_path / "spec" / "vref" / "tt", "run.log", "vref_mv = 999.9\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread(datasheet.printed(tmp_path, "vref"), "iref_ua")


def test_min_typ_max_of_a_row():
    assert datasheet.mmm([("ss_cold", 27.2), ("tt", 21.8), ("ff_hot", 22.7)]) == (21.8, 21.8, 27.2)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mmm([])


def test_per_part_status_names_the_corners_over_the_limit():
    got = datasheet.per_part_status([("tt", 59.7), ("ss_cold", 67.2), ("ff_hot", 60.6)], 60)
    assert got == "above the specification's 60 ppm/C at ss_cold and ff_hot (unmet)"
    assert datasheet.per_part_status([("tt", 41.0)], 60) == "within the specification's 60 ppm/C at every corner"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.per_part_status([], 60)
    assert datasheet.limit_of("tc_per_part") == 60
