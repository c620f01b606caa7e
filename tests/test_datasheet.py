import json
import os

import pytest

from meas import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def test_margin_of_a_known_row():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"))
    assert len(values) == 3

    sfdr = {"name": "sfdr", "min": 64}
    assert datasheet.margin(sfdr, values[("sfdr", "ss_cold")]["value"]) == pytest.approx(13.9892)
    assert datasheet.status(sfdr, values[("sfdr", "ss_cold")]["value"]) == "met"

    power = {"name": "power", "max": 0.4}
    assert datasheet.margin(power, values[("power", "tt")]["value"]) == pytest.approx(-0.058255)
    assert datasheet.status(power, values[("power", "tt")]["value"]) == "unmet"

    printed = {"name": "offset", "stretch": True}
    assert datasheet.margin(printed, 0.1) is None
    assert datasheet.status(printed, 0.1) == "stretch, printed"


def test_missing_values_file_fails(tmp_path, capsys):
    out = tmp_path / "results.rst"
    code = datasheet.main([
        "--spec", str(tmp_path), "--switch-core", str(tmp_path), "--out", str(out),
        "--config", os.path.join(ROOT, "signoff", "bistane.toml"),
        "--switch-core-config", os.path.join(ROOT, "signoff", "switch_core.toml"),
    ])
    assert code != 0
    assert "values.csv" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_values_line_fails():
    with pytest.raises(datasheet.InputError, match=":3:"):
        datasheet.read_values(os.path.join(CASES, "values_garbled.csv"))


def test_post_log_gives_both_offsets():
    figures = datasheet.read_figures(os.path.join(CASES, "post.log"), ["offset_precal_mv", "offset_mv"])
    assert figures["offset_precal_mv"] == pytest.approx(-0.641752)
    assert figures["offset_mv"] == pytest.approx(0.16884)


def test_garbled_post_log_fails():
    with pytest.raises(datasheet.InputError, match=":2:"):
        datasheet.read_figures(os.path.join(CASES, "post_garbled.log"), ["offset_mv"])


def test_post_log_without_a_key_fails():
    with pytest.raises(datasheet.InputError, match="offset_after_mv"):
        datasheet.read_figures(os.path.join(CASES, "post.log"), ["offset_mv", "offset_after_mv"])


def test_params_without_a_key_fail(tmp_path):
    assert datasheet.read_params(os.path.join(CASES, "params.json"))["cs_pf"] == 2.0

    with open(os.path.join(CASES, "params.json")) as handle:
        params = json.load(handle)
    del params["gain_vv"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(datasheet.InputError, match="gain_vv"):
        datasheet.read_params(str(path))


def test_stand_in_is_written_beside_its_row():
    noise = {"name": "noise", "about": "integrated noise"}
    assert datasheet.label(noise, "`").startswith("integrated noise (in track a schematic 60/0.13 µm NMOS")
    assert datasheet.label(noise, "`").endswith(" (`noise`)")
    settling = {"name": "settling", "about": "hold output error"}
    assert datasheet.label(settling, "`").startswith("hold output error (th_path alone, without the load of")
    plain = {"name": "cal_cycles", "about": "cycles to calibration done"}
    assert datasheet.label(plain, "``") == "cycles to calibration done (``cal_cycles``)"


def sample_folders(root, stopped_log):
    for index in (1, 2, 3):
        folder = root / "top_mc" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("No. of Data Rows : 100\n")
        if index == 2:
            (folder / "run.log").write_text(stopped_log)
        else:
            (folder / "post.log").write_text(f"offset_precal_mv = -0.{index}\noffset_mv = 0.0{index}\n")


def test_stopped_sample_is_reported_with_its_time(tmp_path):
    stall = "doAnalyses: TRAN:  Timestep too small; time = 1.40076e-06, timestep = 1.25e-21: cause unrecorded.\n"
    sample_folders(tmp_path, stall)
    row = {"name": "offset_mismatch", "bench": "top_mc", "samples": 3}
    assert datasheet.sample_stops(str(tmp_path), row) == [(2, "stopped at 1.401 µs with timestep too small")]
    samples = datasheet.stopped_samples(str(tmp_path), row)
    assert [sample[1] for sample in samples] == [-0.1, None, -0.3]


def test_sample_without_figure_or_stop_fails(tmp_path):
    sample_folders(tmp_path, "Note: Simulation executed from .control section\n")
    row = {"name": "offset_mismatch", "bench": "top_mc", "samples": 3}
    with pytest.raises(datasheet.InputError, match="no recognised stop"):
        datasheet.sample_stops(str(tmp_path), row)


def test_missing_sample_folder_fails(tmp_path):
    sample_folders(tmp_path, "Timestep too small; time = 1e-06, timestep = 1e-21\n")
    row = {"name": "offset_mismatch", "bench": "top_mc", "samples": 4}
    with pytest.raises(datasheet.InputError, match="3 of 4 sample folders"):
        datasheet.sample_stops(str(tmp_path), row)
