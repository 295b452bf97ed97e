import pytest

from chopref import fsa_range, spice
from chopref.measure import MeasureError


def fake_run(log):
    def run(deck, folder, name="run", timeout=3600, watch=None):
        assert "bloop vg 0" in deck
        return log
    return run


def test_tap_is_the_mean_of_the_settled_taps(monkeypatch, tmp_path):
    log = "vg_v = 6.5e-01\ntapa_v = 2.1300e-01\ntapb_v = 2.1360e-01\nvref_v = 6.0e-01\n"
    monkeypatch.setattr(spice, "run", fake_run(log))
    assert fsa_range.tap_volts("h.spice", "n.spice", tmp_path) == pytest.approx(0.2133)


@pytest.mark.parametrize("log", [
    "tapa_v = 2.13e-01\ntapb_v = 2.53e-01\n",
    "tapa_v = 1.60e+00\ntapb_v = 1.60e+00\n",
    "tapa_v = 2.13e-01\n",
    "tapa_v = nan\ntapb_v = nan\n",
])
def test_unsettled_or_missing_taps_fail(monkeypatch, tmp_path, log):
    monkeypatch.setattr(spice, "run", fake_run(log))
    with pytest.raises(MeasureError):
        fsa_range.tap_volts("h.spice", "n.spice", tmp_path)
