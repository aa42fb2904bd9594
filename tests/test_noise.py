from pathlib import Path

import pytest

from sherot import noise, record

CASE = Path(__file__).resolve().parent / "cases" / "noise_contributions.txt"


def edited(tmp_path, old, new):
    path = tmp_path / "noise.txt"
    path.write_text(CASE.read_text().replace(old, new))
    return path


def test_devices_skip_their_generators():
    devices, total = noise.read_contributions(CASE)
    assert total == pytest.approx(6e-6)
    assert devices["n.xcore.x31.nsg13_lv_pmos"] == pytest.approx(4e-6)
    assert not any("flicker" in name or "thermal" in name for name in devices)


def test_shares_of_the_groups():
    shares = noise.shares(*noise.read_contributions(CASE))
    assert shares["load"] == pytest.approx(50.0, abs=0.01)
    assert shares["core"] == pytest.approx(44.44, abs=0.01)
    assert shares["bias"] == pytest.approx(5.56, abs=0.01)
    assert shares["lsb"] == 0


def test_prints_both_codes(capsys):
    assert noise.main([str(CASE), str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "load_share_pct = 50.00" in out and "bias_share_pct_full = 5.56" in out


def test_silent_loads_fail(tmp_path):
    lines = [line for line in CASE.read_text().splitlines() if ".xload." not in line]
    lines += ["onoise_total_n.xload.x1.nr1 = 0.0", "onoise_total_n.xcore.x7.nsg13_lv_pmos = 4.2426406871e-06"]
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(record.RecordError, match="loads make no noise"):
        noise.shares(*noise.read_contributions(path))


def test_missing_device_breaks_the_sum(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(line for line in CASE.read_text().splitlines(True) if ".xbias." not in line))
    with pytest.raises(record.RecordError, match="sum to 0.94"):
        noise.shares(*noise.read_contributions(path))


def test_unknown_instance_fails(tmp_path):
    path = edited(tmp_path, "n.xbias.x0", "n.xother.x0")
    with pytest.raises(record.RecordError, match="no known group"):
        noise.shares(*noise.read_contributions(path))


def test_missing_total_fails(tmp_path):
    path = edited(tmp_path, "onoise_total = 6", "onoise_whole = 6")
    with pytest.raises(record.RecordError, match="no onoise_total"):
        noise.read_contributions(path)


def test_garbled_value_fails(tmp_path, capsys):
    path = edited(tmp_path, "x31.nsg13_lv_pmos = 4.0", "x31.nsg13_lv_pmos = x4.0")
    assert noise.main([str(path), str(CASE)]) == 1
    assert "not a name and a finite" in capsys.readouterr().err


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no such record"):
        noise.read_contributions(tmp_path / "absent.txt")


def test_wrong_arguments_are_a_usage_error():
    assert noise.main([str(CASE)]) == 2
