import numpy as np
import pytest

from sherot import curves, spectrum, units

from test_linearity import LSB_VOLTS
from test_measure import held_wave


def write_model(path, values):
    path.write_text("".join(f"{index} {value:.12e} {value:.12e}\n" for index, value in enumerate(values)))


def spec_folder(root, worst_tt=2):
    codes = np.arange(512)
    for corner in curves.CORNERS:
        folder = root / "linearity" / corner
        folder.mkdir(parents=True)
        held_wave(folder, LSB_VOLTS * (codes + 0.1 * 4 * codes / 511 * (1 - codes / 511)))
    tone = np.sin(2 * np.pi * units.CYCLES * np.arange(units.SAMPLES) / units.SAMPLES)
    for corner in curves.CORNERS:
        for sample in (1, 2, 3):
            folder = root / "model" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            spur = 10 ** (-(70 if sample != worst_tt else 60) / 20)
            write_model(folder / "model_active.txt", tone + spur * np.sin(2 * np.pi * 3 * units.CYCLES * np.arange(units.SAMPLES) / units.SAMPLES))
            write_model(folder / "model_held.txt", tone + 0.01 * tone ** 3)
            for name in ("held", "active", "acc"):
                for suffix, level in (("_m6", 0.5), ("_m20", 0.1)):
                    write_model(folder / f"model_{name}{suffix}.txt", level * tone + 0.001 * tone ** 3)
            second = np.sin(2 * np.pi * 2 * units.CYCLES * np.arange(units.SAMPLES) / units.SAMPLES)
            write_model(folder / "model_acc.txt", tone + 10 ** (-(80 if sample != worst_tt else 75) / 20) * second)
    folder = root / "settling" / "tt"
    folder.mkdir(parents=True)
    times = np.arange(0, 4.5e-6, 1e-9)
    steps = np.where((times > 1500e-9) & (times < 2250e-9), 0.25, -0.25)
    steps = np.where((times > 3000e-9) & (times < 3750e-9), 0.0, steps)
    (folder / "steps.txt").write_text("".join(f" {time:.10e} {value:.10e}\n" for time, value in zip(times, steps)))
    return root


def test_the_curves_are_drawn_from_a_run(tmp_path):
    spec = spec_folder(tmp_path / "spec")
    doc = tmp_path / "doc"
    doc.mkdir()
    assert curves.main([str(spec), str(doc)]) == 0
    for name in ("transfer.png", "spectrum_tt.png", "sfdr_dies.png", "settling_tt.png", "sfdr_levels.png"):
        assert (doc / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_the_worst_die_is_the_one_with_the_planted_spur(tmp_path):
    spec = spec_folder(tmp_path / "spec", worst_tt=3)
    readings = {sample: curves.die_sfdr(path)[0] for sample, path in curves.dies(spec / "model", "tt")}
    assert spectrum.worst(readings) == (3, pytest.approx(60, abs=0.5))


def test_a_run_without_a_record_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec")
    (spec / "model" / "slow_sample_2" / "model_held.txt").unlink()
    assert curves.main([str(spec), str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_a_settling_record_that_stops_early_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec")
    path = spec / "settling" / "tt" / "steps.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:3500]))
    assert curves.main([str(spec), str(tmp_path)]) == 1
    assert "before its last step settles" in capsys.readouterr().err


def test_the_worst_level_reading_is_the_weakest_die(tmp_path):
    spec = spec_folder(tmp_path / "spec", worst_tt=1)
    worst = curves.worst_levels(spec / "model", "tt")
    assert worst["accumulated", -1] == pytest.approx(75, abs=1.0)
    assert worst["LW-DEM", -1] == pytest.approx(60, abs=0.5)
    assert worst["held", -20] < worst["held", -6]


def test_a_run_without_a_level_record_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec")
    (spec / "model" / "fast_sample_3" / "model_acc_m20.txt").unlink()
    assert curves.main([str(spec), str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
