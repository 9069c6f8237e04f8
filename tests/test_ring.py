import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring as ringsupply  # noqa: E402
import ringdeck  # noqa: E402
from ring import overlaps  # noqa: E402

GHZ = 1e9


def test_overlap_of_two_bands_is_a_share_of_the_slower_span():
    # slower band spans 3.0 to 4.0, the faster starts at 3.7: 0.3 of 1.0
    shares = overlaps({0: (3.7 * GHZ, 4.9 * GHZ), 1: (3.0 * GHZ, 4.0 * GHZ)})
    assert shares[0] == pytest.approx(30.0)


def test_bands_that_miss_each_other_give_a_negative_overlap():
    shares = overlaps({0: (4.2 * GHZ, 5.0 * GHZ), 1: (3.0 * GHZ, 4.0 * GHZ)})
    assert shares[0] == pytest.approx(-20.0)


@pytest.mark.parametrize("order", [(40, 20), (20, 40)])
def test_each_pair_is_kept_so_the_least_can_be_taken(order):
    # the overlap of bands 0 and 1 and of bands 1 and 2 in either order
    first, second = order
    span = 1.0
    bands = {2: (3.0 * GHZ, 4.0 * GHZ)}
    bands[1] = ((4.0 - second / 100 * span) * GHZ, (4.0 - second / 100 * span + 1.2) * GHZ)
    slow_low, slow_high = bands[1]
    bands[0] = (slow_high - first / 100 * (slow_high - slow_low), slow_high + 1.0 * GHZ)
    shares = overlaps(bands)
    assert shares[1] == pytest.approx(second)
    assert shares[0] == pytest.approx(first)
    assert min(shares.values()) == pytest.approx(20.0)


def test_a_band_that_falls_with_the_code_fails():
    with pytest.raises(ValueError):
        overlaps({0: (4.0 * GHZ, 3.9 * GHZ), 1: (3.0 * GHZ, 4.0 * GHZ)})


def test_a_missing_band_fails():
    with pytest.raises(ValueError):
        overlaps({0: (4.0 * GHZ, 5.0 * GHZ), 2: (3.0 * GHZ, 4.0 * GHZ)})


def test_supply_setting_takes_the_band_where_the_target_is_nearest_mid_code():
    # band 1 reaches 4.8 GHz at code 511 * 0.8 / 1.6 = 255.5, band 0 at code 511 * 0.2 / 1.2
    bands = {0: (4.6 * GHZ, 5.8 * GHZ), 1: (4.0 * GHZ, 5.6 * GHZ), 2: (3.4 * GHZ, 4.5 * GHZ)}
    assert ringsupply.supply_setting(bands) == (1, 256)
    # the same bands numbered the other way round give the same choice
    swapped = {0: bands[2], 1: bands[1], 2: bands[0]}
    assert ringsupply.supply_setting(swapped) == (1, 256)


def test_supply_setting_fails_where_no_band_reaches_the_target():
    with pytest.raises(ValueError):
        ringsupply.supply_setting({0: (3.0 * GHZ, 4.0 * GHZ), 1: (2.5 * GHZ, 3.5 * GHZ)})


@pytest.mark.parametrize("plus_mhz, minus_mhz", [(82.0, -41.0), (-41.0, 82.0)])
def test_supply_shifts_keep_their_signs_and_take_the_larger_move(plus_mhz, minus_mhz):
    plus, minus, worst = ringsupply.supply_shifts(4.8 * GHZ, 4.8 * GHZ + plus_mhz * 1e6,
                                                  4.8 * GHZ + minus_mhz * 1e6)
    assert plus == pytest.approx(plus_mhz)
    assert minus == pytest.approx(minus_mhz)
    assert worst == pytest.approx(82.0)


class LineRing:
    """Frequencies on a line over the code, 19% apart from band to band."""

    def __init__(self):
        self.calls = []

    def frequency(self, band, code):
        self.calls.append((band, code))
        return 6.0 * GHZ / 1.19 ** band * (1 + 0.3 * (code - 256) / 511)

    def run(self, band, code):
        return ringdeck.Settled(band, code, self.frequency(band, code), 0.48, 0.43, {}, None, {})

    def ends(self):
        return {band: (self.frequency(band, 0), self.frequency(band, 511)) for band in range(8)}


def test_a_start_setting_takes_its_band_from_the_band_table_without_a_walk():
    walked = LineRing()
    setting = ringsupply.start_setting(walked, "3p2", 3.2 * GHZ)
    assert len({band for band, _ in walked.calls}) > 1

    direct = LineRing()
    bands = direct.ends()
    direct.calls.clear()
    found = ringsupply.start_setting(direct, "3p2", 3.2 * GHZ, bands)
    assert {band for band, _ in direct.calls} == {found.settled.band}
    assert (found.settled.band, found.settled.code) == (setting.settled.band, setting.settled.code)
    assert found.settled.f_hz == pytest.approx(3.2 * GHZ, rel=2e-3)
    assert found.name == "3p2" and found.target_hz == 3.2 * GHZ
