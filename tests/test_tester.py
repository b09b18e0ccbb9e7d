import pytest

from surtick.tester import SearchError, count_search, trim_search


def oscillator(period_at_zero=100e-9, step=0.2e-9):
    return lambda trim: 1 / (period_at_zero + step * trim)


def test_trim_search_finds_nearest():
    # 125 ns at trim 125 exactly
    trim, frequency, measured = trim_search(oscillator(), "tt")
    assert trim == 125
    assert frequency == pytest.approx(8e6)
    assert len(measured) <= 5


def test_trim_search_rounds_to_nearer_code():
    # 125 ns falls at trim 124.6 and 124.4
    assert trim_search(oscillator(step=0.2e-9 * 125 / 124.6), "tt")[0] == 125
    assert trim_search(oscillator(step=0.2e-9 * 125 / 124.4), "tt")[0] == 124


@pytest.mark.parametrize("start, message", [(130e-9, "bottom of its range at trim 0"),
                                            (40e-9, "top of its range at trim 255")])
def test_trim_search_out_of_range_names_corner_and_code(start, message):
    with pytest.raises(SearchError, match=f"ss_cold: trim search ran off the {message}"):
        trim_search(oscillator(period_at_zero=start), "ss_cold")


def calibration(count, slope, scale=1.0):
    return lambda estimate: min(max(32 + round(slope / 256 * (count - estimate) * scale), 0), 63)


@pytest.mark.parametrize("slope", [256, 87, -87, -256, 5])
@pytest.mark.parametrize("count", [180, 310, 2900])
@pytest.mark.parametrize("scale", [0.7, 1.0, 1.45])
def test_count_search_centres_on_the_true_count(count, slope, scale):
    stored, (low, high), calls = count_search(calibration(count, slope, scale), slope, "tt")
    assert abs(stored - count) <= 1
    assert low <= count <= high
    assert calls < 80


def test_count_search_with_zero_slope_fails():
    with pytest.raises(SearchError, match="slope 0"):
        count_search(calibration(300, 0), 0, "tt")


def test_count_search_off_range_names_corner_and_estimate():
    with pytest.raises(SearchError, match=r"ff_hot: count search ran off its range at estimate -?\d+"):
        count_search(lambda estimate: 63, 100, "ff_hot")
