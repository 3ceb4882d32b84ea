"""Training's own arithmetic, without a simulator: the settled codes and the digests."""
import hashlib

import numpy as np
import pytest

from comet import model, training


def triangle(peak_ps):
    """A pulse of 200 mV, symmetric about PEAK_PS and one UI wide at its base."""
    t = np.arange(peak_ps - 2000.0, peak_ps + 2000.0, 2.0)
    return model.Pulse(200.0 * np.clip(1 - np.abs(t - peak_ps) / 250.0, 0, None), 2.0, t[0])


def test_most_used_is_the_mode():
    assert training.most_used([7, 8, 8, 9, 8, 7]) == 8
    assert training.most_used([63, 0, 63, 1]) == 63         # no ordering of codes is assumed


def test_a_tie_goes_to_the_value_used_last():
    assert training.most_used([7, 7, 8, 8]) == 8
    assert training.most_used([8, 7, 8, 7]) == 7
    assert training.most_used([5]) == 5


def test_most_used_of_nothing_is_an_error():
    with pytest.raises(ValueError):
        training.most_used([])


def test_histogram_counts_each_value():
    assert training.histogram([9, 7, 8, 8, 7, 8]) == {7: 2, 8: 3, 9: 1}


def write(folder, files):
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return sorted(folder.glob("*.sv"))


def test_rtl_digest_follows_names_and_content_not_place(tmp_path):
    files = {"b.sv": "module b; endmodule\n", "a.sv": "module a; endmodule\n"}
    one = training.rtl_digest(write(tmp_path / "one", files))
    two = training.rtl_digest(write(tmp_path / "two", files))
    assert one == two
    assert one == training.rtl_digest(reversed(write(tmp_path / "two", files)))

    edited = training.rtl_digest(write(tmp_path / "edit", {**files, "a.sv": "module a;  endmodule\n"}))
    renamed = training.rtl_digest(write(tmp_path / "name", {"c.sv": files["b.sv"],
                                                            "a.sv": files["a.sv"]}))
    fewer = training.rtl_digest(write(tmp_path / "fewer", {"a.sv": files["a.sv"]}))
    assert len({one, edited, renamed, fewer}) == 4


def test_rtl_digest_keeps_file_boundaries(tmp_path):
    # the same bytes split differently between two files must not give the same digest
    one = training.rtl_digest(write(tmp_path / "one", {"a.sv": "xy", "b.sv": "z"}))
    two = training.rtl_digest(write(tmp_path / "two", {"a.sv": "x", "b.sv": "yz"}))
    assert one != two


def test_file_digest_is_the_sha256_of_its_bytes(tmp_path):
    path = tmp_path / "tt.json"
    path.write_bytes(b'{"corner": "tt"}\n')
    assert training.file_digest(path) == hashlib.sha256(b'{"corner": "tt"}\n').hexdigest()


def test_codes_of_leaves_out_the_histogram():
    train = {"ready": 1, "fault": 0, "rtl_sha256": "r", "params_sha256": "p",
             "at_ready": {"pi_code": 9}, "settled": {"pi_code": 8, "code_histogram": {8: 3}},
             "trace": [[0, 1, 0, 0]]}
    assert training.codes_of(train) == {"ready": 1, "fault": 0, "rtl_sha256": "r",
                                        "params_sha256": "p", "at_ready": {"pi_code": 9},
                                        "settled": {"pi_code": 8}}


def test_settled_codes_and_phase_of_a_window():
    # (pi code, trim_e, trim_o, thr_e, thr_o, cal) a word, and its eight sampled phases
    codes = [(8, 31, 30, 33, 34, 0)] * 5 + [(7, 31, 30, 32, 34, 0)] * 2 + [(9, 31, 30, 33, 33, 0)]
    taus = [[100.0, 104.0] * 4] * 4 + [[90.0, 94.0] * 4] * 4
    st = training.settled(codes, taus, triangle(110.0))
    assert st["pi_code"] == 8 and st["code_share"] == pytest.approx(5 / 8)
    assert (st["thr_e"], st["thr_o"]) == (33, 34)
    assert (st["thr_e_end"], st["thr_o_end"]) == (33, 33)
    assert st["thr_min"] == 32
    assert (st["trim_e"], st["trim_o"]) == (31, 30)
    assert st["phase_mean_ps"] == pytest.approx(97.0)
    assert st["minus_centre_ps"] == pytest.approx(-13.0, abs=1e-6)
    assert st["phase_rms_ps"] == pytest.approx(np.sqrt(29.0))     # 3 and 7 ps either side of the mean
    # the nearer 1e-12 edge is the left one, 13 ps nearer the phases' mean
    _, left, right, _ = triangle(110.0).centre
    assert st["margin_ps"] == pytest.approx(97.0 - 3 * np.sqrt(29.0) - left)
    assert right - 110.0 == pytest.approx(110.0 - left, abs=1e-6)
    assert st["code_histogram"] == {7: 2, 8: 5, 9: 1}


def test_an_empty_window_is_an_error():
    with pytest.raises(ValueError):
        training.settled([], [], triangle(0.0))
