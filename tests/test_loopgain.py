import numpy as np
import pytest

from nyadel import loopgain


def two_pole(frequency, gain, first_pole, second_pole):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def exact_margin(gain, first_pole, second_pole):
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(middle, gain, first_pole, second_pole)) > 1:
            low = middle
        else:
            high = middle
    ratio = two_pole(low, gain, first_pole, second_pole)
    return 180 + np.degrees(np.angle(ratio))


def write(path, frequency, ratio):
    np.savetxt(path, np.column_stack([frequency, ratio.real, ratio.imag]))
    return path


FREQUENCY = np.logspace(3, 10, 141)


@pytest.mark.parametrize("second_pole", [30e6, 100e6, 300e6])
def test_two_pole_margin(second_pole):
    ratio = two_pole(FREQUENCY, 1e4, 1e4, second_pole)
    margin, _ = loopgain.phase_margin(FREQUENCY, ratio)
    assert margin == pytest.approx(exact_margin(1e4, 1e4, second_pole), abs=0.5)


def test_margin_of_a_known_loop():
    # second pole at the unity frequency of the first gives close to 52 degrees
    margin, unity = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, 1e4, 100e6))
    assert 50 < margin < 54
    assert unity == pytest.approx(78.6e6, rel=0.03)


def test_inverted_loop_fails():
    with pytest.raises(loopgain.MeasurementError):
        loopgain.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1e4, 1e4, 100e6))


def test_loop_below_one_fails():
    with pytest.raises(loopgain.MeasurementError):
        loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e4, 100e6))


def integrator_loop(frequency, sign=1):
    # feedback factor with a zero at DC, as an RC integrator gives
    s = 1j * frequency
    feedback = (s / 3e7) / (1 + s / 3e7)
    return sign * feedback * two_pole(frequency, 1e4, 1e4, 100e6)


def test_integrator_loop_rising_through_one():
    ratio = integrator_loop(FREQUENCY)
    assert abs(ratio[0]) < 1
    margin, unity = loopgain.phase_margin(FREQUENCY, ratio)
    exact = 180 + np.degrees(np.angle(integrator_loop(np.array([unity]))[0]))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 40 < margin < 80


def test_inverted_integrator_loop_fails():
    with pytest.raises(loopgain.MeasurementError):
        loopgain.phase_margin(FREQUENCY, integrator_loop(FREQUENCY, sign=-1))


def synthetic_recrossing(first_phase, last_phase):
    # |T| falls through one, rises above it and falls again, with a flat phase at each fall
    frequency = np.logspace(3, 10, 8)
    magnitude = np.array([1e3, 2, 0.5, 0.5, 2, 2, 0.5, 0.01])
    phase = np.array([0, first_phase, first_phase, -100, -100, last_phase, last_phase, last_phase])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first,last", [(-120, -150), (-150, -120)])
def test_worst_of_several_crossings(first, last):
    frequency, ratio = synthetic_recrossing(first, last)
    assert len(loopgain.unity_crossings(frequency, ratio)) == 2
    margin, _ = loopgain.phase_margin(frequency, ratio)
    assert margin == pytest.approx(30, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loopgain.MeasurementError):
        loopgain.read_return_ratio(tmp_path / "loop_dm.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop_dm.txt"
    path.write_text("1e3 2.0 0.1\n1e4 nope 0.2\n")
    with pytest.raises(loopgain.MeasurementError):
        loopgain.read_return_ratio(path)


def test_main_prints_both_margins(tmp_path, monkeypatch, capsys):
    write(tmp_path / "loop_dm.txt", FREQUENCY, two_pole(FREQUENCY, 1e4, 1e4, 300e6))
    write(tmp_path / "loop_cm.txt", FREQUENCY, two_pole(FREQUENCY, 1e3, 1e4, 30e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pm_deg"]) == pytest.approx(exact_margin(1e4, 1e4, 300e6), abs=0.5)
    assert float(lines["cm_pm_deg"]) == pytest.approx(exact_margin(1e3, 1e4, 30e6), abs=0.5)


def test_main_fails_without_the_common_mode_file(tmp_path, monkeypatch):
    write(tmp_path / "loop_dm.txt", FREQUENCY, two_pole(FREQUENCY, 1e4, 1e4, 300e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main() == 1
