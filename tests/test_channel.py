# ----------------------------------------------------------------------------
# test_channel.py : ladder against the stripline model
# ----------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from gemtwin import channel, spice

# Tolerances, ladder against the FFT of the model's S21
PEAK_TOLERANCE        = 0.05      # relative
TIME_TOLERANCE        = 4e-12     # s, under a tenth of a UI
RISE_TOLERANCE        = 0.10      # relative
NEXT_LADDER_TOLERANCE = 0.10      # relative

# Model targets
LOSS_TARGET_DB        = 7.0
LOSS_TOLERANCE_DB     = 0.2
NEXT_TARGET           = 0.010     # of the launched step
NEXT_TOLERANCE        = 0.0015


@pytest.fixture(scope="module")
def ladder():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the ladder can't be checked")
    try:
        return channel.ladder_transient()
    except spice.SimulationError as error:
        pytest.fail(f"ladder transient gave no usable output: {error}")


@pytest.fixture(scope="module")
def model():
    t, pulse = channel.model_response(channel.UI)
    _, step = channel.model_response(channel.LONG)
    _, crosstalk = channel.model_response(channel.LONG, term=1)
    return t, pulse, step, crosstalk


def test_ladder_file_is_current():
    text = channel.LADDER_FILE.read_text()
    assert text == channel.ladder_text(), \
        "spice/channel.sp differs from the model; run python3 -m gemtwin.channel"


# ----------------------------------------------------------------------------
# Single-UI pulse and step
# ----------------------------------------------------------------------------

def test_pulse_peak(ladder, model):
    simulated = channel.pulse_figures(ladder[0], ladder[1])
    expected = channel.pulse_figures(model[0], model[1])
    assert simulated["peak"] == pytest.approx(expected["peak"], rel=PEAK_TOLERANCE)


def test_pulse_peak_time(ladder, model):
    simulated = channel.pulse_figures(ladder[0], ladder[1])
    expected = channel.pulse_figures(model[0], model[1])
    assert abs(simulated["peak_time"] - expected["peak_time"]) < TIME_TOLERANCE


def test_step_rise(ladder, model):
    simulated = channel.step_figures(ladder[0], ladder[2])
    expected = channel.step_figures(model[0], model[2])
    assert simulated["rise"] == pytest.approx(expected["rise"], rel=RISE_TOLERANCE)
    assert abs(simulated["t50"] - expected["t50"]) < TIME_TOLERANCE


# ----------------------------------------------------------------------------
# Loss and crosstalk
# ----------------------------------------------------------------------------

def test_loss_at_8ghz():
    loss = channel.loss_db(channel.F_REF)[0]
    assert abs(loss - LOSS_TARGET_DB) <= LOSS_TOLERANCE_DB, \
        f"model loss at 8 GHz is {loss:.2f} dB"


def test_next_coefficient(model):
    # a matched source launches half its open-circuit step
    launched = channel.AMPLITUDE / 2
    peak = np.max(model[3]) / launched
    assert abs(peak - NEXT_TARGET) <= NEXT_TOLERANCE, f"model NEXT is {100 * peak:.2f}%"


def test_next_ladder(ladder, model):
    assert np.max(ladder[3]) == pytest.approx(np.max(model[3]), rel=NEXT_LADDER_TOLERANCE)
