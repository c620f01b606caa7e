import numpy as np
import pytest

from meas import post

PERIOD = 200e-9


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def run(monkeypatch, tmp_path, argv, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(argv)
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, out.err


def held_record(time, values, first):
    """A staircase that holds values[k] from first + k*PERIOD."""
    index = np.clip(np.floor((time - first) / PERIOD).astype(int), 0, len(values) - 1)
    return np.asarray(values)[index]


def test_sfdr_reads_the_held_samples(monkeypatch, tmp_path, capsys):
    n = np.arange(68)
    phase = 2 * np.pi * 31 * (n - 4) / 64
    samples = 0.5 * np.sin(phase) + 0.5 * 10 ** (-66 / 20) * np.sin(3 * phase)
    time = np.linspace(0, 68 * PERIOD + 100e-9, 40001)
    difference = held_record(time, samples, 100e-9)
    write(tmp_path / "sfdr.txt", {"time": time, "v(outp)": 0.55 + difference / 2, "v(outn)": 0.55 - difference / 2})
    code, figures, _ = run(monkeypatch, tmp_path, ["sfdr", "--first", "100e-9"], capsys)
    assert code == 0
    assert figures["sfdr_db"] == pytest.approx(66.0, abs=0.01)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-3)


def sfdr_case(tmp_path, samples):
    time = np.linspace(0, 68 * PERIOD + 100e-9, 40001)
    difference = held_record(time, np.concatenate([np.zeros(4), samples]), 100e-9)
    write(tmp_path / "sfdr.txt", {"time": time, "v(outp)": 0.55 + difference / 2, "v(outn)": 0.55 - difference / 2})


def test_sfdr_held_amplitude_off_the_input_fails(monkeypatch, tmp_path, capsys):
    # half the input's amplitude is a broken path, though its spectrum is clean
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    sfdr_case(tmp_path, 0.25 * np.sin(phase))
    code, _, err = run(monkeypatch, tmp_path, ["sfdr", "--first", "100e-9"], capsys)
    assert code == 1 and "amplitude" in err
    code, figures, _ = run(monkeypatch, tmp_path, ["sfdr", "--first", "100e-9", "--amplitude", "0.25"], capsys)
    assert code == 0 and figures["amplitude_v"] == pytest.approx(0.25, rel=1e-3)


def test_sfdr_spur_above_the_signal_fails(monkeypatch, tmp_path, capsys):
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    sfdr_case(tmp_path, 0.5 * np.sin(phase) + 0.6 * np.sin(3 * phase))
    code, _, err = run(monkeypatch, tmp_path, ["sfdr", "--first", "100e-9"], capsys)
    assert code == 1 and "largest bin" in err


def test_settle_takes_the_worse_sign(monkeypatch, tmp_path, capsys):
    time = np.linspace(0, 1200e-9, 24001)
    difference = np.where(time < 600e-9,
                          0.5 - 0.5 * np.exp(-np.clip(time - 100e-9, 0, None) / 10e-9),
                          -0.5 + 0.5 * np.exp(-np.clip(time - 700e-9, 0, None) / 12e-9))
    write(tmp_path / "settle.txt", {"time": time, "v(outp)": 0.55 + difference / 2, "v(outn)": 0.55 - difference / 2})
    code, figures, _ = run(monkeypatch, tmp_path, ["settle", "--holds", "100e-9", "700e-9",
                                                    "--stretch", "450e-9"], capsys)
    assert code == 0
    assert figures["settle_err_mv"] == pytest.approx(0.5 * np.exp(-80 / 12) * 1e3, rel=1e-2)


def top_case(tmp_path, offset=0.4e-3, gain=1.0, done_at=7.45e-6, unknown_at=None):
    time = np.linspace(0, 9.4e-6, 94001)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    level = np.where(time < 8.2e-6, 0.0, np.where(time < 8.8e-6, 0.45, -0.45))
    difference = np.where(time < 2e-6, 3e-3, gain * level + offset)
    unknown = np.zeros(time.size)
    if unknown_at is not None:
        unknown[(time >= unknown_at) & (time < unknown_at + 2e-9)] = 1.0
    write(tmp_path / "top.txt", {
        "time": time, "v(outp)": 0.55 + difference / 2, "v(outn)": 0.55 - difference / 2,
        "v(cal_done)": np.where(time > done_at, 1.2, 0.0), "clk": clock,
        "i(vdd)": np.full(time.size, -0.5e-3), "i(vref)": np.full(time.size, -1e-6),
        "unknown": unknown})


TOP = ["top", "--vdd", "1.2", "--release", "150e-9", "--zero", "7.7e-6", "7.9e-6",
       "--plus", "8.3e-6", "8.5e-6", "--minus", "8.9e-6", "9.1e-6", "--power", "7.7e-6", "9.3e-6"]


def test_top_figures(monkeypatch, tmp_path, capsys):
    top_case(tmp_path)
    code, figures, _ = run(monkeypatch, tmp_path, TOP, capsys)
    assert code == 0
    assert figures["cal_cycles"] == 37
    assert figures["offset_precal_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["hold_err_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(0.5e-3 * 1.2 * 1e3 + 0.6e-3, rel=1e-3)


def test_top_offset_sign_and_gain_error(monkeypatch, tmp_path, capsys):
    top_case(tmp_path, offset=-0.3e-3, gain=0.99)
    code, figures, _ = run(monkeypatch, tmp_path, TOP, capsys)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["hold_err_mv"] == pytest.approx(0.45 * 0.01 * 1e3 + 0.3, rel=1e-6)


def test_top_fails_when_calibration_ends_late(monkeypatch, tmp_path, capsys):
    top_case(tmp_path, done_at=8.0e-6)
    code, figures, err = run(monkeypatch, tmp_path, TOP, capsys)
    assert code != 0
    assert "offset_mv" not in figures
    assert "before cal_done" in err


def test_top_unknown_flag_low_passes(monkeypatch, tmp_path, capsys):
    top_case(tmp_path)
    code, figures, _ = run(monkeypatch, tmp_path, TOP + ["--unknown"], capsys)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(0.4, rel=1e-6)


def test_top_fails_on_a_short_unknown_output(monkeypatch, tmp_path, capsys):
    top_case(tmp_path, unknown_at=3.1e-6)
    code, figures, err = run(monkeypatch, tmp_path, TOP + ["--unknown"], capsys)
    assert code != 0
    assert not figures
    assert "unknown output at 3100.00 ns" in err


def test_top_without_the_flag_column_fails(monkeypatch, tmp_path, capsys):
    top_case(tmp_path)
    text = (tmp_path / "top.txt").read_text().splitlines()
    columns = text[0].split()
    keep = [i for i, name in enumerate(columns) if name != "unknown"]
    (tmp_path / "top.txt").write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in text) + "\n")
    code, figures, _ = run(monkeypatch, tmp_path, TOP + ["--unknown"], capsys)
    assert code != 0 and not figures


def test_missing_file_fails(monkeypatch, tmp_path, capsys):
    code, figures, err = run(monkeypatch, tmp_path, ["settle", "--holds", "1e-7", "--stretch", "4e-7"], capsys)
    assert code != 0 and not figures and "settle.txt" in err


def test_garbled_file_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "sfdr.txt").write_text("time v(outp) v(outn)\n0 0.5\n1e-9 nope 0.5\n")
    code, figures, err = run(monkeypatch, tmp_path, ["sfdr", "--first", "1e-7"], capsys)
    assert code != 0 and not figures


def startup_case(tmp_path, settle_cycle=4):
    time = np.linspace(0, 5.4e-6, 54001)
    first = 1.4e-6
    cycle = np.floor((time - first) / PERIOD)
    ready = cycle >= settle_cycle
    common = np.where(ready, 0.55, 0.45)
    current = np.where(ready, -0.5e-3, -0.2e-3)
    gate = np.where(ready, 1.9, 1.5) * ((time % PERIOD) < PERIOD / 2)
    write(tmp_path / "startup.txt", {"time": time, "v(outp)": common + 0.1, "v(outn)": common - 0.1,
                                     "i(vdd)": current, "gate": gate})


def test_startup_counts_cycles(monkeypatch, tmp_path, capsys):
    startup_case(tmp_path, settle_cycle=4)
    code, figures, _ = run(monkeypatch, tmp_path, ["startup", "--first-edge", "1.4e-6", "--cycles", "19"], capsys)
    assert code == 0
    assert figures["ready_cycles"] == 4
    assert figures["cm_final_v"] == pytest.approx(0.55)


def test_startup_fails_when_still_settling(monkeypatch, tmp_path, capsys):
    startup_case(tmp_path, settle_cycle=18)
    code, figures, err = run(monkeypatch, tmp_path, ["startup", "--first-edge", "1.4e-6", "--cycles", "19"], capsys)
    assert code != 0 and "ready_cycles" not in figures
