"""Slow-corner mismatch record tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_slow  # noqa: E402
from crossings import CrossingError  # noqa: E402

SS_COLD = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}
TITLE = "Circuit: * run at ss, 1.62 v, -40 c, res high, cap high\n"


def case(name):
    return (CASES / name).read_text()


# Statistics

def test_known_statistics():
    stats = mismatch_slow.summarize([1.0, 2.0, 3.0, 4.0, 5.0])
    assert stats["mean"] == pytest.approx(3.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(2.5))
    assert stats["low"] == pytest.approx(3.0 - 3 * math.sqrt(2.5))
    assert stats["high"] == pytest.approx(3.0 + 3 * math.sqrt(2.5))
    assert (stats["least"], stats["greatest"]) == (1.0, 5.0)


def test_statistics_keep_sign():
    stats = mismatch_slow.summarize([-3.1, -2.9])
    assert stats["mean"] == pytest.approx(-3.0)
    assert stats["low"] < stats["high"] < 0


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan]])
def test_statistics_need_finite_samples(values):
    with pytest.raises(CrossingError):
        mismatch_slow.summarize(values)


@pytest.mark.parametrize("low, high, verdict", [(-4.9, 4.9, "is met"), (-5.1, 4.0, "is missed"),
                                                (-4.0, 5.1, "is missed")])
def test_verdict_on_both_ends(low, high, verdict):
    row = {"min": -5, "max": 5}
    assert mismatch_slow.verdict_of(row, {"low": low, "high": high}, []) == verdict


def test_verdict_with_a_failure_is_no_pass():
    row = {"min": -5, "max": 5}
    assert "could not be judged" in mismatch_slow.verdict_of(row, {"low": 0.0, "high": 0.0}, ["sample 2"])
    assert "could not be judged" in mismatch_slow.verdict_of(row, None, [])


# Sample folders

def sample_folders(root, logs, seeds=None, title=TITLE):
    for number, log in enumerate(logs, 1):
        folder = root / "mismatch" / f"ss_cold_sample_{number}"
        folder.mkdir(parents=True)
        if log is not None:
            (folder / "post.log").write_text(case(log))
        seed = number if seeds is None else seeds[number - 1]
        (folder / "run.sp").write_text("* run\n" + (f".option seed={seed} \n" if seed is not None else ""))
        (folder / "run.log").write_text(f"\nNote: Compatibility modes selected: hs a\n\n{title}\n")


def test_corner_words():
    assert mismatch_slow.corner_words(SS_COLD) == "ss, 1.62 v, -40 c, res high, cap high"


def test_samples_collected_with_seeds(tmp_path):
    sample_folders(tmp_path, ["mismatch_post_known.log"] * 3)
    results, failures = mismatch_slow.collect(tmp_path, 3, SS_COLD)
    assert failures == []
    assert [results[n][1] for n in (1, 2, 3)] == [1, 2, 3]
    assert results[2][0]["phase_error_deg"].low == pytest.approx(-1.25)
    assert results[2][0]["swing_min_mv"].low == pytest.approx(1824.2)


@pytest.mark.parametrize("log", [None, "mismatch_post_garbled.log", "mismatch_post_missing.log"])
def test_bad_sample_fails(tmp_path, log):
    sample_folders(tmp_path, ["mismatch_post_known.log", log, "mismatch_post_known.log"])
    results, failures = mismatch_slow.collect(tmp_path, 3, SS_COLD)
    assert sorted(results) == [1, 3]
    assert len(failures) == 1 and failures[0].startswith("sample 2")


def test_sample_without_seed_fails(tmp_path):
    sample_folders(tmp_path, ["mismatch_post_known.log"] * 2, seeds=[1, None])
    results, failures = mismatch_slow.collect(tmp_path, 2, SS_COLD)
    assert sorted(results) == [1] and "no seed" in failures[0]


def test_shared_seed_fails(tmp_path):
    sample_folders(tmp_path, ["mismatch_post_known.log"] * 2, seeds=[4, 4])
    _, failures = mismatch_slow.collect(tmp_path, 2, SS_COLD)
    assert failures == ["two samples share a seed"]


def test_sample_of_another_corner_fails(tmp_path):
    sample_folders(tmp_path, ["mismatch_post_known.log"] * 2, title="Circuit: * run at ss, 1.62 v, -40 c\n")
    results, failures = mismatch_slow.collect(tmp_path, 2, SS_COLD)
    assert results == {} and all("not run at" in failure for failure in failures)


def test_missing_sample_folder_fails(tmp_path):
    sample_folders(tmp_path, ["mismatch_post_known.log"] * 2)
    _, failures = mismatch_slow.collect(tmp_path, 3, SS_COLD)
    assert any("sample 3" in failure for failure in failures)
    assert any("2 sample folders, 3 expected" in failure for failure in failures)


SS_HOT = {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 125, "res": "high", "cap": "high"}
HOT_TITLE = "Circuit: * run at ss, 1.62 v, 125 c, res high, cap high\n"


def test_samples_of_each_corner_kept_apart(tmp_path):
    sample_folders(tmp_path, ["mismatch_post_known.log"] * 2)
    hot = tmp_path / "mismatch" / "ss_hot_sample_1"
    hot.mkdir()
    (hot / "post.log").write_text(case("mismatch_post_known.log"))
    (hot / "run.sp").write_text("* run\n.option seed=1 \n")
    (hot / "run.log").write_text(HOT_TITLE)
    results, failures = mismatch_slow.collect(tmp_path, 1, SS_HOT)
    assert failures == [] and sorted(results) == [1]
    _, failures = mismatch_slow.collect(tmp_path, 2, SS_HOT)
    assert any("1 sample folders, 2 expected" in failure for failure in failures)


def test_cold_sample_is_not_read_as_hot(tmp_path):
    sample_folders(tmp_path, ["mismatch_post_known.log"])
    (tmp_path / "mismatch" / "ss_cold_sample_1").rename(tmp_path / "mismatch" / "ss_hot_sample_1")
    results, failures = mismatch_slow.collect(tmp_path, 1, SS_HOT)
    assert results == {} and "not run at ss, 1.62 v, 125 c" in failures[0]
