"""Mismatch summary of the pair bench's samples"""

import pytest

from tone_measure import mismatch


def make_samples(folder, values):
    for index, value in enumerate(values, start=1):
        sample = folder / f"tt_sample_{index}"
        sample.mkdir()
        if value is not None:
            (sample / "post.log").write_text(f"f0_mhz = 1.0\ntrack_pct = {value}\n")


def test_mean_sigma_and_misses(tmp_path):
    make_samples(tmp_path, [1.0, 3.0, None, 4.5])
    text = mismatch.summary(mismatch.read_samples(tmp_path), 4)
    assert "measured 3, no value 1" in text
    assert "mean 2.833 %, sigma 1.756 %" in text
    assert "no value: tt_sample_3" in text
    assert "over the limit: tt_sample_4 4.500 %" in text
    assert "tt_sample_1: 1.000 %" in text
    assert "tt_sample_3: no value" in text


def test_samples_of_any_corner_are_read(tmp_path):
    for index, value in ((90001, 2.0), (90002, 3.0)):
        sample = tmp_path / f"ff_hot_sample_{index}"
        sample.mkdir()
        (sample / "command.log").write_text(f"track_pct = {value}\n")
    text = mismatch.summary(mismatch.read_samples(tmp_path), 2)
    assert "ff_hot_sample_90002: 3.000 %" in text


def test_missing_samples_fail(tmp_path):
    make_samples(tmp_path, [1.0, 2.0])
    with pytest.raises(SystemExit):
        mismatch.summary(mismatch.read_samples(tmp_path), 300)


def test_no_values_fail(tmp_path):
    make_samples(tmp_path, [None, None, None])
    with pytest.raises(SystemExit):
        mismatch.summary(mismatch.read_samples(tmp_path), 3)
