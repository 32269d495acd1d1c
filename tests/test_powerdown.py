import numpy as np
import pytest

import test_wake
from nyadel import powerdown
from nyadel.waveform import MeasurementError

PERIOD = 25e-9
VDD = 1.8
STEP = 25e-12
STOP = 4.1e-6
ENABLE_AT = 56.25e-9
DISABLE_AT = 2.55625e-6
DATA_DELAY = 0.8e-9
PATTERN = (1, 1, 0, 1, 0)


def record(fall_shift=None, data_shift=None, disable_at=DISABLE_AT, pattern=PATTERN):
    """The power-down bench's wake, with D following the falling CLK edges after a fixed delay
    from the RST fall to EN falling, and dropping as EN falls. fall_shift and data_shift move
    the edges as in the wake tests."""
    time = np.arange(0, STOP, STEP)
    clock_edges = np.arange(0, STOP, PERIOD / 2)
    if fall_shift is not None:
        clock_edges[1::2] += fall_shift(np.arange(len(clock_edges))[1::2] // 2)

    ready_at = np.ceil(ENABLE_AT / PERIOD) * PERIOD + 58 * PERIOD + 1e-9
    cycles = np.arange(int(ready_at / PERIOD) - 16, int(np.floor(disable_at / PERIOD - 0.5)) + 1)
    levels = np.concatenate([[0.0], np.resize(np.array(pattern, float), len(cycles)) * VDD])
    edges = (cycles + 0.5) * PERIOD + DATA_DELAY - test_wake.EDGE / 2
    if data_shift is not None:
        edges = edges + data_shift(cycles, levels[1:] > levels[:-1], levels[1:] < levels[:-1])
    edges = np.append(edges, disable_at + 1e-9)
    levels = np.append(levels, 0.0)

    return {"time": time, "vdd": np.full_like(time, VDD),
            "clk": test_wake.toggle(time, clock_edges),
            "en": test_wake.toggle(time, [ENABLE_AT, disable_at]),
            "ready": test_wake.toggle(time, [ready_at, disable_at + 0.5e-9]),
            "d": test_wake.ramp_wave(time, edges, levels)}


def spread(columns):
    return powerdown.measure(columns)["dac_edge_spread_ps"]


def test_fixed_delays_give_no_spread():
    assert spread(record()) < 0.1


@pytest.mark.parametrize("rise,fall", [(3e-12, 1.5e-12), (1.5e-12, 3e-12)])
def test_known_spread_in_the_worse_direction(rise, fall):
    assert spread(record(data_shift=test_wake.alternating(rise, fall))) == pytest.approx(3.0, rel=0.03)


def test_delays_are_taken_after_the_falling_clock_edge():
    wobble = test_wake.by_turns(4e-12)
    assert spread(record(fall_shift=wobble, data_shift=wobble)) < 0.1
    assert spread(record(fall_shift=wobble)) == pytest.approx(4.0, rel=0.15)


def test_one_late_edge_fails_the_budget():
    # 20 ps late among the 16 edges of its direction reads 20 ps * sqrt(15) / 16
    def shift(cycles, rising, falling):
        late = np.zeros(len(cycles))
        late[np.nonzero(rising & (cycles > 70))[0][0]] = 20e-12
        return late
    assert spread(record(data_shift=shift)) == pytest.approx(20 * np.sqrt(15) / 16, rel=0.02)


def test_edges_outside_the_conversion_do_not_count():
    # late edges before READY; the drop as EN falls is in every record
    def shift(cycles, rising, falling):
        return np.where(cycles < 60, 300e-12, 0.0)
    assert spread(record(data_shift=shift)) < 0.1


def test_short_conversion_gives_no_figure(capsys):
    assert powerdown.measure(record(disable_at=DISABLE_AT - 30 * PERIOD)) == {}
    assert "fewer than" in capsys.readouterr().err


def test_steady_bits_give_no_figure(capsys):
    assert powerdown.measure(record(pattern=(1,) * 9 + (0,))) == {}
    assert "fewer than" in capsys.readouterr().err


def test_ready_that_never_rises_fails():
    columns = record()
    columns["ready"][:] = 0.0
    with pytest.raises(MeasurementError):
        powerdown.measure(columns)


def test_enable_that_never_falls_fails():
    columns = record()
    columns["en"] = np.where(columns["time"] > ENABLE_AT + 1e-9, VDD, 0.0)
    with pytest.raises(MeasurementError):
        powerdown.measure(columns)


def write(folder, columns, names=powerdown.COLUMNS):
    keep = slice(None, None, 4)
    data = np.column_stack([columns[name][keep] for name in names])
    np.savetxt(folder / "powerdown.txt", data, header=" ".join(names), comments="")


def test_main_prints_the_spread(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(data_shift=test_wake.alternating(rise=2e-12)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerdown.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dac_edge_spread_ps"]) == pytest.approx(2.0, rel=0.03)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerdown.main() == 1


def test_main_prints_nothing_for_too_few_edges(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(disable_at=DISABLE_AT - 30 * PERIOD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    powerdown.main()
    printed = capsys.readouterr()
    assert "dac_edge_spread_ps =" not in printed.out
    assert "no dac_edge_spread_ps" in printed.err


def test_table_without_d_fails(tmp_path, monkeypatch):
    write(tmp_path, record(), [name for name in powerdown.COLUMNS if name != "d"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerdown.main() == 1


def test_garbled_table_fails(tmp_path, monkeypatch):
    write(tmp_path, record())
    table = tmp_path / "powerdown.txt"
    lines = table.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerdown.main() == 1
