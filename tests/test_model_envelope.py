"""Tables, envelope tones and IMD3 of the envelope model, on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError, envelope

CASES = Path(__file__).parent / "cases"
OFFSETS = [-75e6, -25e6, 25e6, 75e6]


def two_tone_record(a_low, a_high, im_low, im_high, samples=1024):
    t = np.arange(samples) / samples / 25e6
    x = sum(a * np.exp(2j * np.pi * f * t) for a, f in zip([im_low, a_low, a_high, im_high], OFFSETS))
    return t, x.real, x.imag


def test_volts_of_a_milliwatt():
    assert envelope.volts(0.0) == pytest.approx(np.sqrt(0.1))
    assert envelope.volts(10.0) == pytest.approx(1.0)


def test_envelope_tones_and_imd3():
    t, i, q = two_tone_record(1.0, 2.0, 0.01j, 0.04)
    products = envelope.envelope_tones(t, i, q, OFFSETS)
    assert products == pytest.approx([0.01j, 1.0, 2.0, 0.04], abs=1e-9)
    lower, upper = envelope.imd3_dbc(*products)
    assert lower == pytest.approx(-40.0)
    assert upper == pytest.approx(20 * np.log10(0.04 / 2.0))


def test_envelope_tones_keep_the_phase_of_a_late_record():
    t, i, q = two_tone_record(1.0, 1.0, 0.1, 0.1)
    t = t + 3e-9
    products = envelope.envelope_tones(t, i, q, OFFSETS)
    assert products[2] == pytest.approx(np.exp(-2j * np.pi * 25e6 * 3e-9), abs=1e-9)


@pytest.mark.parametrize("low, high, expected", [(-31.0, -34.0, -31.0), (-34.0, -31.0, -31.0)])
def test_worse_sideband_in_both_orders(low, high, expected):
    assert envelope.worse((low, high)) == expected


def test_worse_needs_two_finite_sidebands():
    with pytest.raises(MeasError):
        envelope.worse((-31.0, float("nan")))
    with pytest.raises(MeasError):
        envelope.worse((-31.0,))


def test_missing_tone_fails():
    with pytest.raises(MeasError, match="tone is missing"):
        envelope.imd3_dbc(0.01, 0.0, 1.0, 0.01)


def test_record_of_partial_period_fails():
    t, i, q = two_tone_record(1.0, 1.0, 0.1, 0.1)
    with pytest.raises(MeasError, match="whole periods"):
        envelope.envelope_tones(t[:-100], i[:-100], q[:-100], OFFSETS)


def test_table_rows_phase_and_power():
    pin = np.array([-30.0, -20.0, -10.0])
    source = np.array([1.0, 3.0, 10.0]) * np.exp(0.3j)
    output = envelope.volts([0.0, 10.0, 15.0]) * np.exp(1j * np.radians([10.0, 12.0, -175.0]) + 0.3j)
    rows = envelope.table_rows(pin, source, output)
    assert rows[1] == pytest.approx([0.0, 10.0, 15.0])
    # the last phase is unwrapped across 180 degrees, not folded back
    assert rows[2] == pytest.approx([10.0, 12.0, 185.0])


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    envelope.write_table(path, [-30, -20, -10], [-8, 2, 11], [1, 2, 4], "test")
    pin, pout, phase = envelope.read_table(path)
    assert list(pin) == [-30, -20, -10] and list(pout) == [-8, 2, 11] and list(phase) == [1, 2, 4]


@pytest.mark.parametrize("case", ["model_table_garbled.txt", "model_table_extra.txt",
                                  "model_table_order.txt", "model_table_one_row.txt", "model_table_absent.txt"])
def test_bad_table_fails(case):
    with pytest.raises(MeasError):
        envelope.read_table(CASES / case)


def test_scale_table_to_gain_and_p1db():
    pin, pout = envelope.scale_table([-20.0, -10.0], [0.0, 9.0], gain_from=20.0, p1db_from=10.0,
                                     gain_to=22.0, p1db_to=13.0)
    # P1dB moves up by 3 dB and the gain by 2 dB, so the input moves by 1 dB
    assert list(pout) == [3.0, 12.0]
    assert list(pin) == [-19.0, -9.0]
    assert list(pout - pin) == [22.0, 21.0]


@pytest.mark.parametrize("case, message", [("model_envelope_truncated.log", "did not finish"),
                                           ("model_envelope_garbled.log", "not five numbers"),
                                           ("model_envelope_overrange.log", "beyond the top"),
                                           ("model_envelope_absent.log", "cannot read")])
def test_bad_envelope_log_fails(case, message):
    with pytest.raises(MeasError, match=message):
        envelope.read_envelope_log(CASES / case)


@pytest.mark.parametrize("transistors", [(-31.1, -33.8), (-33.8, -31.1)])
def test_agreement_takes_the_worse_sideband_of_each(transistors):
    assert envelope.agreement_db((-31.0, -31.0), transistors) == pytest.approx(0.1)
    assert envelope.agreement_db((-29.0, -35.0), transistors) == pytest.approx(2.1)
    assert envelope.agreement_db((-35.0, -29.0), transistors) == pytest.approx(2.1)


@pytest.mark.parametrize("reference", [(-27.0, -36.0), (-36.0, -27.0)])
def test_advantage_is_positive_when_the_amplifier_is_better(reference):
    assert envelope.advantage_db((-33.0, -33.0), reference) == pytest.approx(6.0)
    assert envelope.advantage_db((-25.0, -40.0), reference) == pytest.approx(-2.0)
