import pytest

from vitrim import post

LOG = """Circuit: vitrim dc
shift_pos_mv = 3.0
shift_neg_mv = -5.0
offset_mv = 0.2
"""


def test_worst_takes_the_larger_magnitude_in_either_order():
    assert post.worst(LOG, ["shift_pos_mv", "shift_neg_mv"]) == 5.0
    assert post.worst(LOG, ["shift_neg_mv", "shift_pos_mv"]) == 5.0
    swapped = LOG.replace("3.0", "-7.0").replace("-5.0", "5.0")
    assert post.worst(swapped, ["shift_pos_mv", "shift_neg_mv"]) == 7.0


def test_worst_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(post.PostError):
        post.worst(LOG, ["shift_pos_mv", "shift_mid_mv"])
    with pytest.raises(post.PostError):
        post.worst(LOG.replace("3.0", "garbage"), ["shift_pos_mv"])
    with pytest.raises(post.PostError):
        post.worst(LOG.replace("3.0", "nan"), ["shift_pos_mv"])


def test_main_reads_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["worst", "shift_mv", "shift_pos_mv", "shift_neg_mv"])
    assert capsys.readouterr().out.strip() == "shift_mv = 5"
    (tmp_path / "run.log").unlink()
    with pytest.raises(post.PostError):
        post.main(["worst", "shift_mv", "shift_pos_mv"])
