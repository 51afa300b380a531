"""measure/waveform.py on synthetic signals and files."""
import numpy as np
import pytest

import waveform
from cases import generate
from waveform import MeasureError


@pytest.fixture(scope="module")
def t():
    return generate.time_base()


def write(path, text):
    path.write_text(text)
    return str(path)


# reading wrdata

GOOD = " time  vtank  v(vdiv)\n 0 1 -1\n 1e-12 2 -2\n 2e-12 3 -3\n"


def test_read_by_name(tmp_path):
    t, columns = waveform.read_wrdata(write(tmp_path / "a.txt", GOOD), ["vdiv", "vtank"])
    assert list(t) == [0, 1e-12, 2e-12]
    assert list(columns["vtank"]) == [1, 2, 3]
    assert list(columns["vdiv"]) == [-1, -2, -3]


def test_read_optional(tmp_path):
    path = write(tmp_path / "a.txt", GOOD)
    _, columns = waveform.read_wrdata(path, ["vtank"], optional=["vdd", "vdiv"])
    assert set(columns) == {"vtank", "vdiv"}


def test_read_real_ngspice_layout(tmp_path):
    t = generate.time_base(1e-9, seed=3)
    path = tmp_path / "b.txt"
    generate.write_wrdata(str(path), t, {"vtank": generate.sine(t), "en": 0 * t})
    assert path.read_text().startswith(" time            vtank           en")
    times, columns = waveform.read_wrdata(str(path), ["vtank", "en"])
    assert times == pytest.approx(t, rel=1e-7)
    assert columns["vtank"] == pytest.approx(generate.sine(t), abs=1e-7)


@pytest.mark.parametrize("text, reason", [
    ("", "no header"),
    ("0 1 2\n1 2 3\n2 3 4\n", "no header"),
    (" time vtank vdiv\n0 1 2\n1 2 3\n", "2 rows"),
    (" time vtank vdiv\n0 1 2\n1 2 3\n2 3\n", "garbled row"),
    (" time vtank vdiv\n0 1 2\n1 2 x\n2 3 4\n", "garbled row"),
    (" time vtank vdiv\n0 1 2\n1 2 3 4\n2 3 4 5\n", "garbled row"),
    (" time vtank vdiv\n0 1 2 3\n1 2 3 4\n2 3 4 5\n", "4 columns under 3 names"),
    (" time vtank vdiv\n0 1 2\n1 nan 3\n2 3 4\n", "NaN or infinite value on line 3"),
    (" time vtank vdiv\n0 1 2\n1 2 3\n2 3 -inf\n", "NaN or infinite value on line 4"),
    (" time vtank vdiv\n0 1 2\n1 2 3\n1 3 4\n", "time does not increase on line 4"),
    (" time vtank vdiv\n0 1 2\n2 2 3\n1 3 4\n", "time does not increase on line 4"),
    (" time vtank vtank\n0 1 2\n1 2 3\n2 3 4\n", "appears 2 times"),
    (" time vtank en\n0 1 2\n1 2 3\n2 3 4\n", "no vector vdiv"),
])
def test_read_rejects(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason) as error:
        waveform.read_wrdata(write(tmp_path / "bad.txt", text), ["vtank", "vdiv"])
    assert str(error.value).startswith("bad.txt: ")
    assert "\n" not in str(error.value)


def test_read_missing(tmp_path):
    with pytest.raises(MeasureError, match="none.txt: missing"):
        waveform.read_wrdata(str(tmp_path / "none.txt"), ["vtank"])


def test_read_binary_fails(tmp_path):
    path = tmp_path / "bin.txt"
    path.write_bytes(b" time vtank\n0 1\n\x86\xff\x00\x12\n2 3\n")
    with pytest.raises(MeasureError, match="bin.txt: garbled row"):
        waveform.read_wrdata(str(path), ["vtank"])


# frequency and amplitude

@pytest.mark.parametrize("f", [2.15e9, 2.44e9, 2.74e9])
def test_sine_recovered(t, f):
    tank = waveform.settled_oscillation(t, generate.sine(t, f))
    assert tank.frequency == pytest.approx(f, rel=1e-5)
    assert tank.amplitude == pytest.approx(generate.AMPLITUDE, rel=1e-4)


def test_sign_swapped_sine(t):
    v = generate.sine(t)
    plain, swapped = waveform.settled_oscillation(t, v), waveform.settled_oscillation(t, -v)
    assert swapped.frequency == pytest.approx(plain.frequency, rel=1e-6)
    assert swapped.amplitude == pytest.approx(plain.amplitude, rel=1e-6)


def test_rising_crossings_only(t):
    edges, _ = waveform.rising_crossings(t, generate.sine(t, phase=0))
    assert edges[0] == pytest.approx(1 / generate.F0, rel=1e-4)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1 / generate.F0), rel=1e-4)


def test_uneven_time_base():
    t = generate.time_base(seed=5)
    tank = waveform.settled_oscillation(t, generate.sine(t))
    assert tank.frequency == pytest.approx(generate.F0, rel=1e-5)
    assert tank.amplitude == pytest.approx(generate.AMPLITUDE, rel=1e-4)


def test_coarse_steps_keep_amplitude():
    """About 20 points a cycle still gives the peak, through the parabolic fit."""
    t = generate.time_base(step=20e-12, seed=6)
    tank = waveform.settled_oscillation(t, generate.sine(t))
    assert tank.amplitude == pytest.approx(generate.AMPLITUDE, rel=2e-3)


def test_offset_amplitude(t):
    """The envelope is half the peak-to-peak, so an offset does not count."""
    edges, amplitude = waveform.envelope(t, generate.sine(t) + 0.2)
    assert amplitude.mean() == pytest.approx(generate.AMPLITUDE, rel=1e-4)


def test_time_mean_is_weighted():
    t = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 4.0])
    v = np.array([0.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert waveform.time_mean(t, v) == pytest.approx((0.5 + 3.0) / 4)
    assert waveform.time_mean(t, v, 0.5, 1.0) == pytest.approx(0.75)


# the oscillation rule

def test_decaying_ring_fails(t):
    with pytest.raises(MeasureError, match="not settled"):
        waveform.settled_oscillation(t, generate.decaying_ring(t, tau=100e-9))


def test_fast_ring_fails(t):
    with pytest.raises(MeasureError, match="under 0.5 V"):
        waveform.settled_oscillation(t, generate.decaying_ring(t, tau=1.3e-9))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_narrowband_noise_fails(t, seed):
    """Noise large enough to pass the amplitude test, so the settle test has to catch it."""
    noise = generate.narrowband_noise(t, seed=seed, f=2.4e9, rms=2.0)
    with pytest.raises(MeasureError, match="not settled"):
        waveform.settled_oscillation(t, noise)


@pytest.mark.parametrize("amplitude, passes", [(0.45, False), (0.52, True)])
def test_amplitude_limit(t, amplitude, passes):
    v = generate.sine(t, amplitude=amplitude)
    if passes:
        assert waveform.settled_oscillation(t, v).amplitude == pytest.approx(amplitude, rel=1e-4)
    else:
        with pytest.raises(MeasureError, match="under 0.5 V"):
            waveform.settled_oscillation(t, v)


@pytest.mark.parametrize("deviation, passes", [(0.008, True), (0.012, False)])
def test_settle_limit(t, deviation, passes):
    """An envelope ramp whose ends sit the given fraction off the mean of the last 20 cycles."""
    window = 20 / generate.F0
    v = generate.sine(t) * (1 + 2 * deviation * (t - t[-1]) / window)
    if passes:
        waveform.settled_oscillation(t, v)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            waveform.settled_oscillation(t, v)


def test_few_cycles_fails():
    t = generate.time_base(7e-9)
    with pytest.raises(MeasureError, match="20 needed"):
        waveform.settled_oscillation(t, generate.sine(t))


def test_flat_fails(t):
    with pytest.raises(MeasureError, match="no full cycle"):
        waveform.settled_oscillation(t, np.full_like(t, 0.3))
