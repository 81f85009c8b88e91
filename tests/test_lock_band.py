# ----------------------------------------------------------------------------
# test_lock_band.py   Band choice of the lock bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches import lock


@pytest.fixture
def bands(monkeypatch):
    """Band centres 60 MHz apart from 2.25 GHz, and the list of bands run."""
    centres = {band: 2.25e9 + 60e6 * band for band in range(8)}
    runs = []
    monkeypatch.setattr(lock, "measurement_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(lock.spice, "run", lambda text, folder, tag: runs.append(int(tag[1:])))
    monkeypatch.setattr(lock.oscillator, "read", lambda folder, tag, start: {"f": centres[int(tag[1:])]})
    return centres, runs


# 2.52 GHz lies midway between bands 4 and 5, and a tie takes the lower band
@pytest.mark.parametrize("target, band", [(2.50e9, 4), (2.52e9, 4), (2.525e9, 5), (2.53e9, 5), (2.2e9, 0),
                                          (2.9e9, 7)])
def test_nearest_centre_in_few_runs(bands, target, band):
    centres, runs = bands
    chosen, measured = lock.choose_band(Path("unused"), None, target)
    assert chosen == band
    assert len(runs) <= 4
    assert set(measured) == set(runs)
