from pathlib import Path

import pytest

from tanvo import cli

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "sizes" / "good.toml"

SCHEMA = {
    "stage1": {
        "scalars": {"common_mode": (float, 1.1, 1.4)},
        "device": {"input": ("nfet_01v8_lvt",), "load": ("pfet_01v8",)},
        "resistor": {"follower": ("res_high_po_0p35",)},
        "capacitor": {"sense": ("cap_mim_m3_1",)},
    },
}


@pytest.fixture
def schema(monkeypatch):
    monkeypatch.setattr(cli, "load_schema", lambda: SCHEMA)


def usage_status(argv):
    with pytest.raises(SystemExit) as caught:
        cli.main(argv)
    return caught.value.code


def test_sizes_check_passes(schema):
    assert cli.main(["sizes", "check", "--file", str(GOOD)]) == 0


def test_sizes_check_summary(schema, capsys):
    cli.main(["sizes", "check", "--file", str(GOOD)])
    assert capsys.readouterr().out == f"{GOOD}: 1 cell, 2 devices, 1 resistor, 1 capacitor, kit sky130A\n"


def test_sizes_check_default_file(schema, tmp_path, monkeypatch):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "sizes.toml").write_text(GOOD.read_text())
    monkeypatch.chdir(tmp_path)
    assert cli.main(["sizes", "check"]) == 0


def test_sizes_check_failure_status(schema, tmp_path):
    assert cli.main(["sizes", "check", "--file", str(tmp_path / "absent.toml")]) == 1


def test_sizes_check_failure_is_one_line(schema, tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text(GOOD.read_text().replace("nf = 4", "nf = 4.5", 1))
    cli.main(["sizes", "check", "--file", str(path)])
    assert capsys.readouterr().err == f"tanvo: {path}: stage1.device.input.nf: expected an integer, found a float\n"


def test_sizes_check_nokit(schema, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(GOOD.read_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    assert cli.main(["sizes", "check", "--file", str(path)]) == 1


def test_sizes_check_on_the_design(capsys):
    root = Path(__file__).resolve().parent.parent
    assert cli.main(["sizes", "check", "--file", str(root / "design" / "sizes.toml")]) == 0
    assert "kit sky130A" in capsys.readouterr().out


def test_no_command():
    assert usage_status([]) == 2


def test_unknown_command():
    assert usage_status(["layout"]) == 2


def test_sizes_without_action():
    assert usage_status(["sizes"]) == 2


def test_usage_error_is_one_line(capsys):
    usage_status(["sizes", "check", "--bogus"])
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_workers_must_be_a_count():
    assert usage_status(["sim", "stage1", "--workers", "0"]) == 2


def test_unknown_block_fails(capsys):
    assert cli.main(["sim", "stage9"]) == 1
    assert "no benches for stage9" in capsys.readouterr().err


@pytest.mark.parametrize("count", ["1", "0", "ten"])
def test_sim_refuses_a_sample_count_below_two(count):
    assert usage_status(["sim", "stage1", "--samples", count]) == 2


@pytest.mark.parametrize("command", ["sim", "loop", "law"])
def test_missing_corners_file_fails(command, tmp_path, capsys):
    missing = tmp_path / "crossings.toml"
    assert cli.main([command, "post" if command != "law" else "stage1", "--corners", str(missing), "--folder", str(tmp_path)]) == 1
    assert f"{missing}: no such file" in capsys.readouterr().err
