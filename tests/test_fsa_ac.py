import math

import numpy as np
import pytest

from chopref import fsa_ac
from chopref.measure import MeasureError


def bandpass(freq, f0, q, gain):
    x = 1j * freq / (f0 * q)
    return gain * x / (1 + x - (freq / f0) ** 2)


FREQ = np.logspace(3, 7, 401)


@pytest.mark.parametrize("f0, q, gain", [(97e3, 0.5, 200.0), (141e3, 2.0, 30.0), (70e3, 0.45, 1.0)])
def test_peak_and_quality_of_known_bandpass(f0, q, gain):
    response = bandpass(FREQ, f0, q, gain)
    f_peak, top = fsa_ac.find_peak(FREQ, response)
    assert f_peak == pytest.approx(f0, rel=0.01)
    assert top == pytest.approx(gain, rel=0.01)
    assert fsa_ac.quality(FREQ, response) == pytest.approx(q, rel=0.01)


def test_quality_tells_half_from_double():
    wide = fsa_ac.quality(FREQ, bandpass(FREQ, 100e3, 0.25, 10))
    narrow = fsa_ac.quality(FREQ, bandpass(FREQ, 100e3, 1.0, 10))
    assert wide == pytest.approx(0.25, rel=0.01)
    assert narrow == pytest.approx(1.0, rel=0.01)


def test_phase_of_bandpass_off_resonance():
    f0, q = 92e3, 0.5
    response = bandpass(FREQ, f0, q, 200)
    expected = -math.degrees(math.atan(q * (100e3 / f0 - f0 / 100e3)))
    assert fsa_ac.phase_at(FREQ, response, 100e3) == pytest.approx(expected, abs=0.2)
    assert fsa_ac.phase_at(FREQ, response, f0) == pytest.approx(0, abs=0.2)


def test_phase_catches_a_swapped_sign():
    response = -bandpass(FREQ, 100e3, 0.5, 200)
    assert abs(fsa_ac.phase_at(FREQ, response, 100e3)) == pytest.approx(180, abs=0.2)


def test_phase_outside_the_sweep_raises():
    with pytest.raises(MeasureError):
        fsa_ac.phase_at(FREQ, bandpass(FREQ, 100e3, 0.5, 1), 20e6)


@pytest.mark.parametrize("freq, response", [
    (np.array([]), np.array([])),
    (FREQ, bandpass(FREQ, 100e3, 0.5, 1)[:-1]),
    (FREQ[::-1], bandpass(FREQ, 100e3, 0.5, 1)),
    (np.where(FREQ > 1e5, np.nan, FREQ), bandpass(FREQ, 100e3, 0.5, 1)),
    (FREQ, np.where(FREQ > 1e5, np.nan, bandpass(FREQ, 100e3, 0.5, 1))),
])
def test_garbled_arrays_raise(freq, response):
    with pytest.raises(MeasureError):
        fsa_ac.find_peak(freq, response)
    with pytest.raises(MeasureError):
        fsa_ac.quality(freq, response)


def test_peak_at_the_sweep_edge_raises():
    lowpass = 1 / (1 + 1j * FREQ / 1e5)
    with pytest.raises(MeasureError):
        fsa_ac.find_peak(FREQ, lowpass)


def test_quality_without_both_3db_points_raises():
    narrow_sweep = np.logspace(4.9, 5.1, 41)
    with pytest.raises(MeasureError):
        fsa_ac.quality(narrow_sweep, bandpass(narrow_sweep, 100e3, 0.5, 1))


NETLIST = """* test cells
.subckt other A B
XMP1A A B A VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends other
.subckt fsa_core INP INN OUTP OUTN V1P V1N W4 W3 W2 W1 W0 INJP INJN IB VDD VSS
XMNIB IB IB VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
XMNBP BP IB VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
XMPBP BP BP VDD VDD sg13_hv_pmos w=32u l=8u ng=4 m=1
XMPT1 T1 BP VDD VDD sg13_hv_pmos w=896u l=8u ng=112 m=1
XMP1A F1N INP T1 VDD sg13_hv_pmos w=240u l=10u ng=24 m=1
XMPG4TA SG4A BP VDD VDD sg13_hv_pmos w=6u l=8u ng=1 m=1
XMPG4A F1P V1P SG4A VDD sg13_hv_pmos w=1u l=2u ng=2 m=1
""" + "\n".join(
    f"XMPG4R1S{step} N{step} V1P N{step + 1} VDD sg13_hv_pmos w=1u l=2u ng=2 m=1" for step in range(12)) + """
.ends fsa_core
"""


def test_device_sizes_reads_only_the_cell():
    devices = fsa_ac.device_sizes(NETLIST)
    assert devices["XMP1A"] == pytest.approx((240e-6, 10e-6))
    assert devices["XMPT1"] == pytest.approx((896e-6, 8e-6))
    assert "XMPG4R1S11" in devices
    assert len(devices) == 7 + 12


def test_series_chain_aspect():
    devices = fsa_ac.device_sizes(NETLIST)
    assert fsa_ac.series_aspect(devices, "XMPG4R1") == pytest.approx(0.5 / 12)
    assert fsa_ac.series_aspect(devices, "XMP1A") == pytest.approx(24.0)


def test_ekv_gm_limits():
    thermal = fsa_ac.BOLTZMANN_OVER_Q * 300.15
    weak = fsa_ac.ekv_gm(1e-12, 1.0, 27.0)
    assert weak == pytest.approx(1e-12 / (fsa_ac.SLOPE * thermal), rel=1e-3)
    strong_current = 1e4 * fsa_ac.ISPEC_SQUARE
    strong = fsa_ac.ekv_gm(strong_current, 1.0, 27.0)
    square_law = math.sqrt(strong_current * fsa_ac.ISPEC_SQUARE) / (fsa_ac.SLOPE * thermal)
    assert strong == pytest.approx(square_law, rel=0.02)


def test_hand_gain_from_sizes_and_ratios():
    devices = fsa_ac.device_sizes(NETLIST)
    unit = 1e-6 / 4.0
    gm1 = fsa_ac.ekv_gm(unit * 112 / 2, 24.0, 27.0)
    gm4 = fsa_ac.ekv_gm(unit * 0.75, 0.5, 27.0) / (1 + 0.5 / (4 * fsa_ac.SLOPE * 0.5 / 12))
    assert fsa_ac.hand_gain(devices, 27.0) == pytest.approx(gm1 / gm4, rel=1e-9)
    # twice the Gm4 tail raises gm4, so the gain must fall
    devices["XMPG4TA"] = (12e-6, 8e-6)
    assert fsa_ac.hand_gain(devices, 27.0) < 0.8 * gm1 / gm4


def test_missing_or_garbled_netlist_raises(tmp_path):
    with pytest.raises(MeasureError):
        fsa_ac.device_sizes(NETLIST.replace("fsa_core", "renamed"))
    with pytest.raises(MeasureError):
        fsa_ac.device_sizes(NETLIST.replace("w=240u", "w=abc"))
    devices = fsa_ac.device_sizes(NETLIST.replace("XMPT1", "XMPT9"))
    with pytest.raises(MeasureError):
        fsa_ac.hand_gain(devices)
    with pytest.raises(MeasureError):
        fsa_ac.read_netlist(tmp_path / "absent.spice")


def test_read_netlist_expands_includes(tmp_path):
    (tmp_path / "fsa_core.spice").write_text(NETLIST)
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{tmp_path / "fsa_core.spice"}"\n')
    assert fsa_ac.device_sizes(fsa_ac.read_netlist(top))["XMP1A"] == pytest.approx((240e-6, 10e-6))


def test_deck_biases_from_the_cell_or_an_ideal_source():
    corner = {"name": "tt", "vdd": 1.8}
    ideal = fsa_ac.deck("h.spice", "n.spice", 16, "run", corner, "w.txt")
    cell = fsa_ac.deck("h.spice", "n.spice", 16, "run", corner, "w.txt", bias="cell")
    assert "iib vdd ib 1u" in ideal and "xbias" not in ideal
    assert "xbias vdd vss ib ibint ibclk bias" in cell and "iib" not in cell
    with pytest.raises(ValueError):
        fsa_ac.deck("h.spice", "n.spice", 16, "run", corner, "w.txt", bias="none")


def test_deck_takes_a_given_tap_voltage():
    corner = {"name": "slow_bcs_hot", "vdd": 1.62}
    given = fsa_ac.deck("h.spice", "n.spice", 31, "run", corner, "w.txt", bias="cell", tap=0.213)
    assert "vtp tapp 0 dc 0.213 ac 0.5" in given and "vtn tapn 0 dc 0.213 ac 0.5 180" in given
    table = fsa_ac.deck("h.spice", "n.spice", 31, "run", {"name": "fast_hot", "vdd": 1.98}, "w.txt")
    assert f"vtp tapp 0 dc {fsa_ac.TAP_VOLTS['fast_hot']} ac 0.5" in table
