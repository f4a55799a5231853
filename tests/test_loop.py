import cmath
import math
from pathlib import Path

import pytest

from measure.loop import loop_figures, overshoot_percent, unity_band_octaves, unity_crossings
from measure.table import MeasurementError, read_table

CASES = Path(__file__).parent / "cases"


def sweep(response, start=10.0, stop=3e9, per_decade=20):
    """Gain in dB and continuous phase in degrees of a response, 20 points a decade as the bench."""
    count = round(math.log10(stop / start) * per_decade)
    frequency = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    values = [response(1j * f) for f in frequency]
    gain = [20 * math.log10(abs(value)) for value in values]
    phase = []
    for value in values:
        angle = math.degrees(cmath.phase(value))
        if phase:
            angle += 360 * round((phase[-1] - angle) / 360)
        phase.append(angle)
    return frequency, gain, phase


def one_pole(dc=1000.0, pole=50e3):
    return lambda s: dc / (1 + s / pole)


def test_clean_one_pole_loop():
    # 60 dB with a pole at 50 kHz crosses at 50 MHz with 90 degrees of margin, and falls 6 dB an
    # octave, so it stays within 3 dB of unity over 0.997 octave
    figures = loop_figures(*sweep(one_pole()))
    assert figures["crossover_mhz"] == pytest.approx(50.0, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90.06, abs=0.05)
    assert figures["unity_crossings"] == 1
    assert figures["unity_band_octaves"] == pytest.approx(math.log2(10 ** 0.3), abs=2e-3)


def test_two_pole_loop_margin():
    # a second pole at the one-pole crossover: the loop crosses at 39.3 MHz with 51.8 degrees
    frequency, gain, phase = sweep(lambda s: 1000 / ((1 + s / 50e3) * (1 + s / 50e6)))
    figures = loop_figures(frequency, gain, phase)
    unity = 50e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert figures["crossover_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(unity / 50e6)), abs=0.1)
    assert figures["unity_band_octaves"] < 1


def test_loop_with_a_far_zero_passes_and_a_nearer_one_fails():
    # a zero in the feedback factor twice above the one-pole crossover widens the band to 1.39
    # octaves, one at the crossover itself to more than 1.5
    mild = loop_figures(*sweep(lambda s: 1000 * (1 + s / 100e6) / ((1 + s / 50e3) * (1 + s / 2e9))))
    assert mild["unity_band_octaves"] == pytest.approx(1.395, abs=0.01)
    with pytest.raises(MeasurementError, match="more than 1.5"):
        loop_figures(*sweep(lambda s: 1000 * (1 + s / 50e6) / ((1 + s / 50e3) * (1 + s / 2e9))))


def flat_loop(zero, pole):
    # a zero in the feedback factor, a faster pole after it: the loop flattens between them
    return lambda s: 1000 * (1 + s / zero) / ((1 + s / 50e3) * (1 + s / pole))


@pytest.mark.parametrize("zero, pole", [(40e6, 250e6), (60e6, 400e6)])
def test_flat_loop_fails(zero, pole):
    frequency, gain, phase = sweep(flat_loop(zero, pole))
    assert len(unity_crossings(frequency, gain)) == 1
    assert unity_band_octaves(frequency, gain) > 2
    with pytest.raises(MeasurementError, match="within 3 dB of unity over"):
        loop_figures(frequency, gain, phase)


@pytest.mark.parametrize("gain", [
    [24.0, 18.0, 12.0, 6.0, 2.0, 2.0, 2.0, 2.0, -4.0, -10.0, -16.0],
    [16.0, 10.0, 4.0, -2.0, -2.0, -2.0, -2.0, -6.0, -12.0, -18.0, -24.0],
])
def test_flat_above_or_below_the_crossing_fails(gain):
    # a shelf at +2 dB before the crossing, or at -2 dB after it, each 4.08 octaves within 3 dB
    frequency = [1e6 * 2 ** k for k in range(len(gain))]
    assert len(unity_crossings(frequency, gain)) == 1
    assert unity_band_octaves(frequency, gain) == pytest.approx(4 + 1 / 12)
    with pytest.raises(MeasurementError, match="over 4.083 octaves"):
        loop_figures(frequency, gain, [-90.0] * len(gain))


def test_widest_band_in_both_orders():
    # a stretch of 2.18 octaves and one of 1.44, in either order
    frequency = [1e6 * 2 ** k for k in range(9)]
    gain = [20.0, 2.0, 2.0, 2.0, 10.0, 1.0, 1.0, 10.0, 20.0]
    assert unity_band_octaves(frequency, gain) == pytest.approx(1 / 18 + 2 + 1 / 8)
    assert unity_band_octaves(frequency, gain[::-1]) == pytest.approx(1 / 18 + 2 + 1 / 8)
    assert unity_band_octaves(frequency, [20.0, 10.0, 1.0, 1.0, 10.0, 20.0, 20.0, 20.0, 20.0]) == \
        pytest.approx(2 / 9 + 1 + 2 / 9)


def test_loop_that_crosses_twice_fails():
    # falls through unity at 1 MHz, comes back at 10 MHz and falls again at 100 MHz
    frequency = [1e5, 1e6 / 2, 2e6, 5e6, 2e7, 5e7, 2e8, 1e9]
    gain = [20.0, 6.0, -6.0, -6.0, 6.0, 6.0, -6.0, -20.0]
    phase = [-90.0] * len(frequency)
    assert [round(value / 1e6, 3) for value in unity_crossings(frequency, gain)] == [1.0, 10.0, 100.0]
    with pytest.raises(MeasurementError, match="crosses unity 3 times"):
        loop_figures(frequency, gain, phase)


def test_loop_that_never_crosses_fails():
    frequency, gain, phase = sweep(lambda s: 1000 / ((1 + s / 50e3) * (1 + s / 1e6)) + 10)
    with pytest.raises(MeasurementError, match="crosses unity 0 times"):
        loop_figures(frequency, gain, phase)


def test_loop_that_rises_through_unity_fails():
    frequency, gain, phase = sweep(lambda s: s / 50e6)
    with pytest.raises(MeasurementError):
        loop_figures(frequency, gain, phase)


def test_band_at_the_end_of_the_sweep_fails():
    frequency, gain, phase = sweep(one_pole(), stop=60e6)
    with pytest.raises(MeasurementError, match="end of the sweep"):
        loop_figures(frequency, gain, phase)


@pytest.mark.parametrize("frequency, gain, phase", [
    ([1e6, 1e7], [10.0, -10.0], [-90.0]),
    ([1e6], [10.0], [-90.0]),
    ([1e7, 1e6], [10.0, -10.0], [-90.0, -100.0]),
    ([0.0, 1e6], [10.0, -10.0], [-90.0, -100.0]),
])
def test_garbled_sweep_fails(frequency, gain, phase):
    with pytest.raises(MeasurementError):
        loop_figures(frequency, gain, phase)


def test_bench_loops():
    # the bench's loops at 10 MS/s, extracted op-amp: tt falls cleanly through 39 MHz; at ss_cold
    # the amplify switch's zero keeps the loop within 1.5 dB of unity from 47 to 149 MHz
    typical = read_table(CASES / "loop_tt.txt", ["frequency", "loop_db", "loop_phase"])
    figures = loop_figures(typical["frequency"], typical["loop_db"], typical["loop_phase"])
    assert figures["crossover_mhz"] == pytest.approx(39.09, abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(95.54, abs=0.05)
    assert figures["unity_band_octaves"] == pytest.approx(0.994, abs=0.005)
    cold = read_table(CASES / "loop_ss_cold.txt", ["frequency", "loop_db", "loop_phase"])
    with pytest.raises(MeasurementError, match="within 3 dB of unity over 3.039 octaves"):
        loop_figures(cold["frequency"], cold["loop_db"], cold["loop_phase"])


def second_order(time, step, damping, natural):
    """Step response of a second-order system from 0 to step."""
    root = math.sqrt(1 - damping ** 2)
    return [step * (1 - math.exp(-damping * natural * t) / root *
                    math.sin(natural * root * t + math.acos(damping))) for t in time]


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_overshoot_of_a_known_step(step):
    # damping 0.5 overshoots by exp(-pi 0.5 / sqrt(0.75)), 16.3%, upward or downward
    time = [k * 0.05e-9 for k in range(1001)]
    residue = [0.0] * 100 + second_order([t - time[100] for t in time[100:]], step, 0.5, 2 * math.pi * 50e6)
    percent = overshoot_percent(time, residue, time[100], time[-1], step)
    assert percent == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.1)


def test_overshoot_against_the_settled_value_given():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    residue = [0.0, 0.5, 1.05, 1.02, 1.0]
    assert overshoot_percent(time, residue, 0.0, 4.0, 1.0) == pytest.approx(5.0)
    # settled at 1.02: the peak passes it by 0.03 of a 1.02 step
    assert overshoot_percent(time, residue, 0.0, 4.0, 1.02) == pytest.approx(100 * 0.03 / 1.02)
    # a kick against the step before it rises is not overshoot
    assert overshoot_percent(time, [0.0, -0.2, 0.6, 0.9, 1.0], 0.0, 4.0, 1.0) == 0.0


def test_overshoot_reads_its_window_only():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    residue = [0.0, 0.0, -0.5, -1.1, -1.0, -2.0]
    assert overshoot_percent(time, residue, 1.0, 4.0, -1.0) == pytest.approx(10.0)
    assert overshoot_percent(time, residue, 1.5, 4.0, -1.0) == pytest.approx(100 * 0.1 / 0.75)


@pytest.mark.parametrize("time, residue, start, end, settled", [
    ([0.0, 1.0, 2.0], [0.0, 0.0005, 0.0005], 0.0, 2.0, 0.0005),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 3.0, 4.0, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 3.0, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 2.0, 1.0),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.0, 2.0, 1.0),
])
def test_garbled_step_fails(time, residue, start, end, settled):
    with pytest.raises(MeasurementError):
        overshoot_percent(time, residue, start, end, settled)


def test_missing_bench_output_fails(tmp_path, monkeypatch, capsys):
    import measure.loop

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="no such file"):
        measure.loop.main()
    (tmp_path / "loop_gain.txt").write_text("frequency loop_db loop_phase\n1e6 10 -90\n1e7 nan -95\n")
    (tmp_path / "step.txt").write_text("time residue\n0 0\n1e-9 0.3\n")
    (tmp_path / "step_window.txt").write_text("start end settled\n0 1e-9 0.3\n")
    with pytest.raises(MeasurementError, match="not a number|nan"):
        measure.loop.main()


def test_bench_output_gives_every_figure(tmp_path, monkeypatch, capsys):
    import measure.loop

    frequency, gain, phase = sweep(one_pole())
    rows = "\n".join(f"{f} {g} {p}" for f, g, p in zip(frequency, gain, phase))
    (tmp_path / "loop_gain.txt").write_text("frequency loop_db loop_phase\n" + rows + "\n")
    (tmp_path / "step.txt").write_text("time residue\n0 0\n1e-9 -0.2\n2e-9 -0.33\n3e-9 -0.3\n")
    (tmp_path / "step_window.txt").write_text("start end settled\n0 3e-9 -0.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overshoot_pct"]) == pytest.approx(10.0)
    assert float(printed["crossover_mhz"]) == pytest.approx(50.0, rel=1e-3)
    assert set(printed) == {"overshoot_pct", "crossover_mhz", "phase_margin_deg", "unity_crossings", "unity_band_octaves"}
