"""Mismatch split tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_split  # noqa: E402
from crossings import CrossingError  # noqa: E402

CELLS = (CASES / "split_cells.spice").read_text()


def silenced(text):
    """Names of the devices that carry the silencing mult."""
    return {line.split()[0] for line in text.splitlines() if line.endswith(mismatch_split.SILENT)}


# Groups of blocks

def test_each_block_group_keeps_its_own_devices():
    every = {"X1", "X11", "X3", "X43", "X46", "X53", "X78", "X170", "X90", "xccp", "xm1", "xn1", "xdiode"}
    kept = {"limiters": {"X3", "X43", "X46", "X53", "X78", "X170", "X90"}, "filter": {"X1", "X11"},
            "buffer": {"xccp", "xm1"}, "oscillator": {"xn1", "xdiode"}}
    for group, own in kept.items():
        text, counts = mismatch_split.silence(CELLS, group)
        assert silenced(text) == every - own
        assert counts == {"limiters": 7, "filter": 2, "buffer": 2, "oscillator": 2}


def test_wire_capacitors_untouched():
    text, _ = mismatch_split.silence(CELLS, "filter")
    assert "Cw12 in vdd 1.82316e-15\n" in text and "cwop out_p vss 5f\n" in text


def test_continuation_joined_before_silencing():
    text, _ = mismatch_split.silence(CELLS, "filter")
    line = next(line for line in text.splitlines() if line.startswith("X43 "))
    assert line.endswith("w=1.5 l=0.35 " + mismatch_split.SILENT)
    assert not any(line.startswith("+") for line in text.splitlines())


# Limiter stages

def test_stages_sorted_by_gate_net():
    stages = mismatch_split.STAGES
    expected = {"inverter1": {"X43"}, "inverter2": {"X3"}, "inverter3": {"X46"}, "inverters45": {"X53", "X78"},
                "passives": {"X170", "X90"}}
    every = {"X1", "X11", "X3", "X43", "X46", "X53", "X78", "X170", "X90", "xccp", "xm1", "xn1", "xdiode"}
    for stage, own in expected.items():
        text, counts = mismatch_split.silence(CELLS, stage, stages)
        assert silenced(text) == every - own
        assert counts[stage] == len(own)


def test_unknown_gate_net_fails():
    text = CELLS.replace("X46 xlim0_xchain_o3 xlim0_o2", "X46 xlim0_xchain_o3 xlim0_spare")
    with pytest.raises(CrossingError, match="no known gate net"):
        mismatch_split.silence(text, "inverter3", mismatch_split.STAGES)


# Bad netlists

def test_device_at_top_level_fails():
    with pytest.raises(CrossingError, match="top level"):
        mismatch_split.silence(CELLS + "xstray a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n", "filter")


def test_device_with_mult_fails():
    with pytest.raises(CrossingError, match="already carries mult"):
        mismatch_split.silence(CELLS.replace("w=7.6 l=7.6", "w=7.6 l=7.6 mult=2"), "filter")


def test_unclosed_subcircuit_fails():
    with pytest.raises(CrossingError, match="never ends"):
        mismatch_split.silence(CELLS.rsplit(".ends", 1)[0], "filter")


def test_missing_group_fails():
    text = "\n".join(line for line in CELLS.splitlines() if not line.startswith("xm1") and not line.startswith("xccp"))
    with pytest.raises(CrossingError, match="no kit device found for buffer"):
        mismatch_split.silence(text, "filter")


def test_unknown_group_fails():
    with pytest.raises(CrossingError, match="no group"):
        mismatch_split.silence(CELLS, "tank")


# Variance shares

def test_rows_give_sigma_and_share():
    full = {"a": 0.0, "b": 2.0, "c": 4.0}
    results = {"limiters": {"a": 0.0, "b": 2.0, "c": 4.0}, "filter": {"a": 1.0, "b": 2.0, "c": 3.0},
               "buffer": {"a": 2.0, "b": 2.0, "c": 2.0}, "oscillator": {"a": 2.0, "b": 2.0, "c": 2.0}}
    rows = {row[0]: row for row in mismatch_split.corner_rows(full, results)}
    assert rows["Limiter chains"][2:] == ["2.000", "100"]
    assert rows["Filter"][2:] == ["1.000", "25"]
    assert rows["Buffer"][2:] == ["0.000", "0"]
    assert rows["Every device"][1:3] == ["2.000", "2.000"]
    assert rows["Sum of the groups' variances"][2:] == ["2.236", "125"]


# Reruns read again

def test_rerun_figure_read(tmp_path):
    (tmp_path / "post.log").write_text("phase_error_deg = 1.25\nphase_error_signed_deg = -1.25\n")
    assert mismatch_split.read_figure(tmp_path) == pytest.approx(-1.25)


@pytest.mark.parametrize("text", ["phase_error_deg = 1.25\n", "phase_error_signed_deg = nonsense\n"])
def test_rerun_without_figure_fails(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(CrossingError):
        mismatch_split.read_figure(tmp_path)


def test_reuse_reads_earlier_rerun(tmp_path):
    sample = tmp_path / "ss_hot_sample_1"
    sample.mkdir()
    earlier = tmp_path / "ss_hot" / "filter" / "ss_hot_sample_1"
    earlier.mkdir(parents=True)
    (earlier / "post.log").write_text("phase_error_signed_deg = 0.5\n")
    assert mismatch_split.run_group(sample, "filter", tmp_path / "ss_hot", reuse=True) == pytest.approx(0.5)


def test_filter_mims_sorted_by_net_not_size():
    unit = "X2 xppf_m0 ppf_ref sky130_fd_pr__cap_mim_m3_1 l=1.81 w=1.81"
    dummy = "X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.81 w=1.81"
    coupling = "X4 xlim90_xfront_gate p90 sky130_fd_pr__cap_mim_m3_1 l=9 w=9"
    print("sorting a filter unit, a dummy and a limiter coupling MIM")
    assert mismatch_split.group_of("helquad_core", unit) == "filter"
    assert mismatch_split.group_of("helquad_core", dummy) == "filter"
    assert mismatch_split.group_of("helquad_core", coupling) == "limiters"
    assert mismatch_split.group_of("helquad_core", coupling, stages=True) == "passives"
