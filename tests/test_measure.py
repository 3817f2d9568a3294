# ------------------------------------------------------------------
# test_measure.py : waveform measurements of the characteriser
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from lowtide.views import measure
from lowtide.views.measure import MeasureError

VDD = 1.8
NS  = 1e-9


def ramp(time, t0, t1, rising, vdd=VDD):
    """Straight edge from t0 to t1, flat either side."""
    fraction = np.clip((time - t0) / (t1 - t0), 0.0, 1.0)
    return vdd * fraction if rising else vdd * (1.0 - fraction)


def grid(stop=10.0, step=0.01):
    return np.arange(0.0, stop + step / 2, step) * NS


# ==================================================================
# Ramp and crossings
# ==================================================================

@pytest.mark.parametrize("index, full", [(0.75, 1.25), (0.15, 0.25), (1.8, 3.0)])
def test_full_ramp(index, full):
    assert measure.full_ramp(index) == pytest.approx(full)


@pytest.mark.parametrize("index", [0.0, -0.1])
def test_full_ramp_needs_positive_index(index):
    with pytest.raises(MeasureError, match="must be positive"):
        measure.full_ramp(index)


def test_crossing_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.4, 1.2, 1.2, 0.2])
    assert measure.crossing(time, value, 0.6, True) == pytest.approx(1.25)
    assert measure.crossing(time, value, 0.6, False) == pytest.approx(3.6)


def test_crossing_start_skips_earlier_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert measure.crossing(time, value, 0.5, True) == pytest.approx(0.5)
    assert measure.crossing(time, value, 0.5, True, start=2.0) == pytest.approx(4.5)


def test_crossing_inside_segment_before_start_is_skipped():
    # the segment from 1 to 2 crosses 0.5 at 1.5, before start
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 1.0])
    assert measure.crossing(time, value, 0.5, True, start=1.9) == pytest.approx(4.5)
    assert measure.crossing(time, value, 0.5, True, start=1.5) == pytest.approx(1.5)


def test_crossing_missing_raises():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.3, 0.4])
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, value, 0.5, True)
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing(time, value, 0.5, False)


# ==================================================================
# Delay
# ==================================================================

@pytest.mark.parametrize("in_rising", [True, False])
@pytest.mark.parametrize("out_rising", [True, False])
def test_delay_all_senses(in_rising, out_rising):
    time = grid()
    stimulus = ramp(time, 2.0 * NS, 3.0 * NS, in_rising)      # 50% at 2.5 ns
    response = ramp(time, 2.8 * NS, 3.6 * NS, out_rising)     # 50% at 3.2 ns
    found = measure.delay(time, stimulus, response, VDD, in_rising, out_rising)
    assert found == pytest.approx(0.7 * NS)


def test_delay_negative_is_kept():
    # A slow input edge: the output is through 50% before the input, and
    # falls once more later on, which must not be picked instead.
    time = grid()
    stimulus = ramp(time, 1.0 * NS, 4.0 * NS, True)           # 50% at 2.5 ns
    response = ramp(time, 1.8 * NS, 2.2 * NS, False)          # 50% at 2.0 ns
    response = np.where(time > 6.0 * NS, ramp(time, 7.0 * NS, 7.2 * NS, False), response)
    response = np.where((time > 5.0 * NS) & (time <= 6.0 * NS), VDD, response)
    found = measure.delay(time, stimulus, response, VDD, True, False)
    assert found == pytest.approx(-0.5 * NS)


def test_delay_start_skips_earlier_input_edge():
    time = grid()
    stimulus = np.maximum(ramp(time, 1.0 * NS, 1.5 * NS, True) - ramp(time, 3.0 * NS, 3.5 * NS, True), 0.0)
    stimulus = np.maximum(stimulus, ramp(time, 6.0 * NS, 6.5 * NS, True))
    response = ramp(time, 6.6 * NS, 7.0 * NS, False)
    found = measure.delay(time, stimulus, response, VDD, True, False, start=4.0 * NS)
    assert found == pytest.approx(0.55 * NS)


def test_delay_wrong_output_sense_raises():
    time = grid()
    stimulus = ramp(time, 2.0 * NS, 3.0 * NS, True)
    response = ramp(time, 2.8 * NS, 3.6 * NS, False)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.delay(time, stimulus, response, VDD, True, True)


# ==================================================================
# Transition
# ==================================================================

@pytest.mark.parametrize("rising", [True, False])
def test_transition_of_straight_ramp(rising):
    time = grid()
    value = ramp(time, 2.0 * NS, 3.0 * NS, rising, vdd=1.0)
    assert measure.transition(time, value, 1.0, rising) == pytest.approx(0.6 * NS)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_of_sampled_exponential(rising):
    # Halves the distance to the rail every ns: 20% at 0.4 ns and 80% at
    # 2.4 ns on straight lines between the samples.
    time = np.arange(6.0) * NS
    value = np.array([0.0, 0.5, 0.75, 0.875, 0.9375, 0.96875])
    if not rising:
        value = 1.0 - value
    assert measure.transition(time, value, 1.0, rising) == pytest.approx(2.0 * NS)


def test_transition_short_of_80_percent_raises():
    time = grid()
    value = 0.7 * ramp(time, 2.0 * NS, 3.0 * NS, True, vdd=1.0)
    with pytest.raises(MeasureError, match="no rising crossing of 0.8"):
        measure.transition(time, value, 1.0, True)


# ==================================================================
# Energy and charge
# ==================================================================

def test_energy_and_charge_of_steady_source():
    # ngspice: a source that delivers current has negative branch current
    time = np.arange(11.0) * NS
    voltage = np.full_like(time, VDD)
    current = np.full_like(time, -2e-3)
    assert measure.energy(time, voltage, current, 2.0 * NS, 6.0 * NS) == pytest.approx(VDD * 2e-3 * 4.0 * NS)
    assert measure.charge(time, current, 2.0 * NS, 6.0 * NS) == pytest.approx(2e-3 * 4.0 * NS)


@pytest.mark.parametrize("t0, t1", [(2.5, 2.7), (2.0, 2.5)])
def test_short_window_raises(t0, t1):
    time = np.arange(11.0) * NS
    flat = np.ones_like(time)
    with pytest.raises(MeasureError, match="no samples between"):
        measure.energy(time, flat, flat, t0 * NS, t1 * NS)
    with pytest.raises(MeasureError, match="no samples between"):
        measure.charge(time, flat, t0 * NS, t1 * NS)


# ==================================================================
# wrdata files
# ==================================================================

NAMES = ["v(a)", "v(y)"]
GOOD = "0.0 0.0 1.8\n1e-9 0.9 0.9\n\n2e-9 1.8 0.0\n"


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.data"
    path.write_text(GOOD)
    columns = measure.read_wrdata(path, NAMES)
    assert list(columns) == ["time", "v(a)", "v(y)"]
    assert columns["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert columns["v(a)"].tolist() == [0.0, 0.9, 1.8]
    assert columns["v(y)"].tolist() == [1.8, 0.9, 0.0]


@pytest.mark.parametrize("text", [
    "0.0 0.0 1.8\n1e-9 0.9 oops\n2e-9 1.8 0.0\n",
    "0.0 0.0 1.8\n1e-9 0.9\n2e-9 1.8 0.0\n",
    "0.0 0.0 1.8\n1e-9 0.9 0.9 0.9\n2e-9 1.8 0.0\n",
    "0.0 0.0 1.8\n1e-9 nan 0.9\n2e-9 1.8 0.0\n",
    "0.0 0.0 1.8\n1e-9 0.9 0.9\n",
    "0.0 0.0 1.8\n2e-9 0.9 0.9\n1e-9 1.8 0.0\n",
], ids=["word", "short-row", "long-row", "nan", "two-rows", "backwards"])
def test_bad_wrdata_names_file(tmp_path, text):
    path = tmp_path / "wave.data"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(str(path))):
        measure.read_wrdata(path, NAMES)


def test_missing_wrdata_names_file(tmp_path):
    path = tmp_path / "absent.data"
    with pytest.raises(MeasureError, match=re.escape(str(path)) + ": no waveform file"):
        measure.read_wrdata(path, NAMES)
