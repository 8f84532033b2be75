import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import offsets, tables  # noqa: E402
from model.offsets import OffsetError  # noqa: E402

from test_tables import sample_table  # noqa: E402
from test_train import CONVERGED, fake_harness  # noqa: E402

VDD = 0.7
LINEAR = 0.3
MEASURE = ["--vdd", str(VDD), "--linear", str(LINEAR), "--bracket", "0.010", "--zero-bracket", "0.020"]

LISTING = """\
\tdraws

     1 : draws
   201 : n.xrx.xsum_e.nin_p xrx.sen xrx.ctp xrx.xsum_e.tail 0 nmos_slvt l=20n nfin=16 delvtrand=    8.547705275174240e-03
   202 : n.xrx.xsum_e.nin_n xrx.sep xrx.ctn xrx.xsum_e.tail 0 nmos_slvt l=20n nfin=16 delvtrand=   -1.016990150354792e-02
   256 : n.xrx.xslice_e.nin_p xrx.xslice_e.drain_p xrx.sep xrx.xslice_e.tail 0 nmos_lvt l=20n nfin=19 delvtrand=   -9.855891445139627e-03
   300 : r.xrx.xsum_e.rload_p xrx.vdd xrx.sep 1500
   400 : n.xrx.xdemux.nbuf_p a b c 0 pmos_lvt l=20n nfin=2 delvtrand=    1.0e-03
"""


def write(path, text):
    path.write_text(text)
    return path


# DRAWS

def test_draws_known_answer(tmp_path):
    draws = offsets.read_draws(write(tmp_path / "listing.txt", LISTING))
    assert draws == {"n.xrx.xsum_e.nin_p": 8.547705275174240e-03, "n.xrx.xsum_e.nin_n": -1.016990150354792e-02,
                     "n.xrx.xslice_e.nin_p": -9.855891445139627e-03, "n.xrx.xdemux.nbuf_p": 1.0e-03}
    picked = offsets.block_draws(draws, ["xsum_e", "xslice_e"])
    assert sorted(picked) == ["n.xslice_e.nin_p", "n.xsum_e.nin_n", "n.xsum_e.nin_p"]
    assert offsets.alter_lines({"n.xsum_e.nin_n": -1.016990150354792e-02}) == [
        "alter @n.xsum_e.nin_n[delvtrand]=-1.016990150354792e-02"]


def test_alters_are_written_beside_the_listing(tmp_path):
    listing = LISTING.replace("xsum_e.nin_n", "xctle.nin_n")
    listing += "   500 : n.xrx.xterm.ncalp a b c d pmos_rvt delvtrand= 2e-03\n"
    listing += "   504 : n.xrx.xclk.nck_e_drive_n a b c d nmos_rvt delvtrand= 6e-03\n"
    listing += "   501 : n.xrx.xsum_o.nin_p a b c d nmos_slvt delvtrand= -3e-03\n"
    listing += "   502 : n.xrx.xslice_o.nin_p a b c d nmos_lvt delvtrand= 4e-03\n"
    listing += "   503 : n.xrx.xslice_x.nin_p a b c d nmos_lvt delvtrand= 5e-03\n"
    frontend, slicers = offsets.write_alters(write(tmp_path / "offset_draws_3.txt", listing))
    assert frontend.name == "offset_draws_3_frontend.alter" and slicers.name == "offset_draws_3_slicers.alter"
    assert "alter @n.xterm.ncalp[delvtrand]=2.000000000000000e-03" in frontend.read_text().splitlines()
    assert "xslice" not in frontend.read_text() and "xsum" not in slicers.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("delvtrand=   -1.016990150354792e-02", "delvtrand= nan"), "not finite"),
    (lambda text: text.replace("delvtrand=   -1.016990150354792e-02", "delvtrand= -1.0x2"), "not a number"),
    (lambda text: text.replace("nfin=16 delvtrand=    8.5", "nfin=16 delvtrand=1 delvtrand=    8.5"), "2 delvtrand"),
    (lambda text: text.replace("delvtrand=   -9.855891445139627e-03", ""), "0 delvtrand"),
    (lambda text: text.replace("xsum_e.nin_n", "xsum_e.nin_p"), "listed twice"),
    (lambda text: "\tdraws\n", "no device"),
])
def test_garbled_listing_fails(tmp_path, change, message):
    with pytest.raises(OffsetError, match=message):
        offsets.read_draws(write(tmp_path / "listing.txt", change(LISTING)))


def test_missing_listing_and_block_fail(tmp_path):
    with pytest.raises(OffsetError, match="no such file"):
        offsets.read_draws(tmp_path / "absent.txt")
    draws = offsets.read_draws(write(tmp_path / "listing.txt", LISTING))
    with pytest.raises(OffsetError, match="xrx.xctle"):
        offsets.block_draws(draws, ["xsum_e", "xctle"])


def test_draw_check_counts_every_kind_of_difference(tmp_path):
    lane = offsets.read_draws(write(tmp_path / "listing.txt", LISTING))
    same = write(tmp_path / "same.txt", "* draws\n@n.xsum_e.nin_p[delvtrand] = 8.54770527517424e-03\n"
                                       "@n.xsum_e.nin_n[delvtrand] = -1.01699015035479e-02\n"
                                       "@n.xslice_e.nin_p[delvtrand] = -9.85589144513963e-03\n")
    assert offsets.draw_mismatches(lane, offsets.read_readback(same), ["xsum_e", "xslice_e"]) == []
    readback = offsets.read_readback(same)
    readback["n.xsum_e.nin_n"] = 1.01699015035479e-02
    assert offsets.draw_mismatches(lane, readback, ["xsum_e", "xslice_e"]) == ["n.xsum_e.nin_n"]
    readback = offsets.read_readback(same)
    del readback["n.xslice_e.nin_p"]
    readback["n.xslice_e.extra"] = 0.0
    assert offsets.draw_mismatches(lane, readback, ["xsum_e", "xslice_e"]) == ["n.xslice_e.extra", "n.xslice_e.nin_p"]
    # A check of one block ignores the others' read-back draws.
    assert offsets.draw_mismatches(lane, readback, ["xsum_e"]) == []


def test_garbled_readback_fails(tmp_path):
    with pytest.raises(OffsetError, match="expected `@DEVICE"):
        offsets.read_readback(write(tmp_path / "back.txt", "n.xsum_e.nin_p 0.001\n"))
    with pytest.raises(OffsetError, match="no draw"):
        offsets.read_readback(write(tmp_path / "back.txt", "* nothing\n"))


# FRONT END

def frontend_text(seeds=(1,), summer=None, taps=None):
    """boost lines whose even output is -(code + 1) mV and odd +(code + 1) mV, and taps with
    an even output falling 2 mV a code and an odd output rising 3 mV a code."""
    lines = ["* kind seed code even odd"]
    for seed in seeds:
        for code in range(16):
            even, odd = summer(seed, code) if summer else (-(code + 1) * 1e-3, (code + 1) * 1e-3)
            lines.append(f"boost {seed} {code} {even:.6e} {odd:.6e}")
        for code in range(64):
            even, odd = taps(seed, code) if taps else (-2e-3 * code, 3e-3 * code)
            lines.append(f"tap {seed} {code} {even:.6e} {odd:.6e}")
    return "\n".join(lines) + "\n"


def test_frontend_known_answer(tmp_path):
    frontend = offsets.read_frontend(write(tmp_path / "frontend.txt", frontend_text((1, 2))))
    summers = offsets.summer_offsets(frontend, 2)
    assert summers["even"][15] == pytest.approx(-16e-3) and summers["odd"][0] == pytest.approx(1e-3)
    taps = offsets.tap_outputs(frontend, 1)
    assert taps["even"][63] == pytest.approx(-0.126) and taps["odd"][63] == pytest.approx(0.189)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("boost 1 3 ", "boost 1 16 "), "out of range"),
    (lambda text: text.replace("boost 1 3 ", "boost 1 2 "), "twice"),
    (lambda text: text.replace("tap 1 5 ", "tap 1 x "), "not an integer"),
    (lambda text: text.replace("tap 1 5 -1.000000e-02", "tap 1 5 -1.0e-02 7"), "expected"),
    (lambda text: text.replace("tap 1 5 -1.000000e-02", "tap 1 5 inf"), "not finite"),
    (lambda text: text.replace("boost 1 3 ", "level 1 3 "), "expected"),
])
def test_garbled_frontend_fails(tmp_path, change, message):
    with pytest.raises(OffsetError, match=message):
        offsets.read_frontend(write(tmp_path / "frontend.txt", change(frontend_text())))


def test_frontend_with_a_missing_point_fails(tmp_path):
    text = "\n".join(line for line in frontend_text().splitlines() if not line.startswith("tap 1 40 "))
    frontend = offsets.read_frontend(write(tmp_path / "frontend.txt", text))
    offsets.summer_offsets(frontend, 1)
    with pytest.raises(OffsetError, match="no tap operating point at code 40"):
        offsets.tap_outputs(frontend, 1)
    with pytest.raises(OffsetError, match="sample 2 has no boost"):
        offsets.summer_offsets(frontend, 2)
    with pytest.raises(OffsetError, match="no such file"):
        offsets.read_frontend(tmp_path / "absent.txt")


def test_tap_linearity_known_answer():
    # One step twice the others: the mean step is 64/63 units, so DNL = 2*63/64 - 1 there.
    outputs = np.arange(64, dtype=float)
    outputs[40:] += 1
    dnl, monotonic = offsets.tap_linearity(-outputs, -1)
    assert monotonic
    assert dnl[39] == pytest.approx(2 * 63 / 64 - 1)
    assert dnl[0] == pytest.approx(63 / 64 - 1)
    assert dnl.size == 63


def test_tap_linearity_finds_a_step_back():
    outputs = np.arange(64, dtype=float) * 1e-3
    outputs[32:] -= 3e-3
    dnl, monotonic = offsets.tap_linearity(outputs, 1)
    assert not monotonic
    assert np.min(dnl) == pytest.approx(-2e-3 / (60e-3 / 63) - 1)


def test_tap_linearity_refuses_a_tap_moving_the_wrong_way():
    with pytest.raises(OffsetError, match="against its direction"):
        offsets.tap_linearity(np.arange(64) * 1e-3, -1)


# PATH OFFSETS

def test_path_and_table_offsets_known_answer():
    summers = {"even": np.array([-5e-3, 7e-3]), "odd": np.array([2e-3, 4e-3])}
    own = {"even": 10e-3, "odd": -1e-3, "error": 3e-3}
    paths = offsets.path_offsets(summers, own)
    assert paths["even"] == pytest.approx([15e-3, 3e-3])
    assert paths["odd"] == pytest.approx([-3e-3, -5e-3])
    assert paths["error"] == pytest.approx([8e-3, -4e-3])
    rows = offsets.table_offsets(paths, level=[0.5e-3, 4e-3])
    assert rows["even"] == pytest.approx([-15e-3, -3e-3])
    assert rows["error"] == pytest.approx([0.5e-3 - 8e-3, 0.5e-3 + 4e-3])


def test_expected_flip_moves_against_the_trim_voltage():
    trims = {name: np.linspace(0.15, -0.15, 127) for name in offsets.SLICERS}
    flips = offsets.expected_flips({"even": 1e-3, "odd": 0.0, "error": -2e-3}, trims,
                                   {"even": 63, "odd": -63, "error": 0})
    assert flips["even"] == pytest.approx(0.151)
    assert flips["odd"] == pytest.approx(-0.150)
    assert flips["error"] == pytest.approx(-2e-3)


def test_offsets_file_round_trip_and_garbled(tmp_path):
    rows = "".join(f"offset {name} " + " ".join(f"{0.001 * code:.6e}" for code in range(16)) + "\n"
                   for name in offsets.SLICERS)
    gains = "gain even 0.8\ngain odd 1.25\ngain error 1.0\n"
    found, gain = offsets.read_offsets(write(tmp_path / "rows.txt", rows + gains))
    assert found["odd"][15] == pytest.approx(0.015)
    assert gain == {"even": 0.8, "odd": 1.25, "error": 1.0}
    with pytest.raises(OffsetError, match="no offset for error"):
        offsets.read_offsets(write(tmp_path / "rows.txt", rows.rsplit("offset error", 1)[0] + gains))
    with pytest.raises(OffsetError, match="16 values"):
        offsets.read_offsets(write(tmp_path / "rows.txt", rows.replace(" 1.500000e-02\noffset odd", "\noffset odd") + gains))
    with pytest.raises(OffsetError, match="no gain for odd"):
        offsets.read_offsets(write(tmp_path / "rows.txt", rows + gains.replace("gain odd 1.25\n", "")))
    for bad, message in (("gain odd -1.25", "not positive"), ("gain odd 1.25x", "not a number"),
                         ("gain odd 1.25 2", "expected")):
        with pytest.raises(OffsetError, match=message):
            offsets.read_offsets(write(tmp_path / "rows.txt", rows + gains.replace("gain odd 1.25", bad)))


# TRIM GAIN

def test_trim_gain_known_answer_and_sign():
    row = np.linspace(0.15, -0.15, 127)           # 2.38 mV a code, trim +10 adds -23.8 mV
    nominal = row[10 + 63]
    assert offsets.trim_gain(2e-3, 2e-3 - 0.8 * nominal, row, 10) == pytest.approx(0.8)
    assert offsets.trim_gain(-1e-3, -1e-3 - 1.3 * row[-12 + 63], row, -12) == pytest.approx(1.3)
    with pytest.raises(OffsetError, match="against the nominal"):
        offsets.trim_gain(2e-3, 2e-3 + 0.8 * nominal, row, 10)
    with pytest.raises(OffsetError, match="cannot give a gain"):
        offsets.trim_gain(2e-3, 2e-3, row, 0)


def test_sample_trims_scale_the_nominal_row():
    trims = {name: np.linspace(0.15, -0.15, 127) for name in offsets.SLICERS}
    scaled = offsets.sample_trims(trims, {"even": 0.75, "odd": 1.0, "error": 1.4})
    assert scaled["even"][0] == pytest.approx(0.1125)
    assert scaled["error"][-1] == pytest.approx(-0.21)
    assert scaled["odd"] == pytest.approx(trims["odd"])


def test_probe_code_lands_against_the_path_offset():
    row = np.linspace(0.1575, -0.1575, 127)       # 2.5 mV a code
    assert offsets.probe_code(60e-3, row) == -24
    assert offsets.probe_code(-60e-3, row) == 24
    assert offsets.probe_code(10e-3, row) == -offsets.GAIN_PROBE_LEAST
    assert offsets.probe_code(-10e-3, row) == offsets.GAIN_PROBE_LEAST
    assert offsets.probe_code(0.5, row) == -63
    assert offsets.probe_code(-0.5, row) == 63


def test_own_thresholds_need_exactly_one_gain_probe(tmp_path):
    trims = sample_table()["trim"]
    flips = {"even": 10e-3, "odd": -4e-3, "error": 2e-3}
    gains = {"even": 0.8, "odd": 1.0, "error": 1.3}
    own, found = offsets.own_thresholds(probes(tmp_path / "zero.txt", flips, gains=gains), trims, VDD, LINEAR, 0.02)
    assert own["odd"] == pytest.approx(-4e-3, abs=1e-5)
    for name in offsets.SLICERS:
        assert found[name] == pytest.approx(gains[name], rel=2e-3)
    with pytest.raises(OffsetError, match="the odd slicer has 0 gain probes"):
        path = probes(tmp_path / "zero.txt", flips, gains=gains)
        write(path, "\n".join(line for line in path.read_text().splitlines() if not line.startswith(f"trim odd {GAIN_CODE}")))
        offsets.own_thresholds(path, trims, VDD, LINEAR, 0.02)
    with pytest.raises(OffsetError, match="no probe pair brackets the flip of trim error 0"):
        path = probes(tmp_path / "zero.txt", flips, gains=gains)
        write(path, "\n".join(line for line in path.read_text().splitlines() if not line.startswith("trim error 0")))
        offsets.own_thresholds(path, trims, VDD, LINEAR, 0.02)


# FIGURES

def probe_line(name, code, flip, width=0.006):
    x1, x2 = flip - width / 2, flip + width / 2
    return (f"trim {name} {code} {x1:.6e} {-VDD} {x2:.6e} {VDD} "
            f"8e-12 0.001 -0.001 14e-12 {0.1 * (flip - x1) / width:.6e} {-0.1 * (x2 - flip) / width:.6e}")


GAIN_CODE = -24


def probes(path, flips, codes=None, gains=None):
    """Pairs at the codes, or at trim 0 and at GAIN_CODE with the sample's gains (1 unless given)."""
    lines = ["* kind slicer code x1 q1 x2 q2, then delay y1 y2 for each delay"]
    if codes:
        lines += [probe_line(name, codes[name], flips[name]) for name in offsets.SLICERS]
        return write(path, "\n".join(lines) + "\n")
    trims = sample_table()["trim"]
    gains = gains or {name: 1.0 for name in offsets.SLICERS}
    lines += [probe_line(name, 0, flips[name]) for name in offsets.SLICERS]
    lines += [probe_line(name, GAIN_CODE, flips[name] - gains[name] * trims[name][GAIN_CODE + 63])
              for name in offsets.SLICERS]
    return write(path, "\n".join(lines) + "\n")


def outcome(code, trims, cal_timeout=0):
    return {"boost_code": code, "tap_code": 20, "level_code": 30, "trim_even": trims[0], "trim_odd": trims[1],
            "trim_error": trims[2], "converged": 1 - cal_timeout, "cal_timeout": cal_timeout, "lms_timeout": 0}


def evaluation(tmp_path, residual_flips, taps=None, gains=None):
    """Two samples with summer offsets -(code+1) mV (even) and +(code+1) mV (odd) per boost code."""
    frontend = offsets.read_frontend(write(tmp_path / "frontend.txt", frontend_text((1, 2), taps=taps)))
    own = {1: {"even": 0.0, "odd": 0.0, "error": 0.0}, 2: {"even": 10e-3, "odd": -10e-3, "error": 0.0}}
    gains = gains or {seed: {name: 1.0 for name in offsets.SLICERS} for seed in (1, 2)}
    training = {1: outcome(15, (0, 0, 0)), 2: outcome(9, (1, -2, 3), cal_timeout=1)}
    return offsets.evaluate(sample_table(), frontend, own, gains, training, residual_flips)


def test_evaluation_known_answer(tmp_path):
    # Residual = trimmed flip - the summer offset at the trained code (-16 mV even, +16 mV odd at 15).
    trimmed = {1: {"even": -14e-3, "odd": 16e-3, "error": -16e-3}, 2: {"even": -10e-3, "odd": 10e-3, "error": -13e-3}}
    rows, figures = evaluation(tmp_path, trimmed)
    assert figures["offset_samples"] == 2
    assert figures["offset_residual_mv"] == pytest.approx(3.0)
    assert rows[0]["residual_mv"] == pytest.approx(2.0)
    # Path offsets at code 15: sample 1: 16, -16, 16 mV; sample 2: 26, -26, 16 mV.
    assert figures["offset_sigma_start_mv"] == pytest.approx(1e3 * np.sqrt(np.mean(np.square(
        [16e-3, -16e-3, 16e-3, 26e-3, -26e-3, 16e-3]))))
    # At the trained codes 15 and 9 (summer offsets 16 and 10 mV).
    assert figures["offset_sigma_trained_mv"] == pytest.approx(1e3 * np.sqrt(np.mean(np.square(
        [16e-3, -16e-3, 16e-3, 20e-3, -20e-3, 10e-3]))))
    assert figures["offset_sigma_mv"] == pytest.approx(figures["offset_sigma_start_mv"])
    assert figures["cal_timeouts"] == 1
    assert figures["tap_monotonic_samples"] == 2
    assert figures["tap_dnl_min_lsb"] == pytest.approx(0.0, abs=1e-9)
    reach, step = offsets.trim_reach(sample_table()["trim"])
    assert figures["trim_reach_mv"] == pytest.approx(1e3 * reach)
    assert figures["trim_cover_ratio"] == pytest.approx(reach / (4 * figures["offset_sigma_mv"] * 1e-3))


def test_trim_reach_takes_the_weakest_sample_in_either_order(tmp_path):
    trimmed = {1: {"even": -16e-3, "odd": 16e-3, "error": -16e-3}, 2: {"even": -10e-3, "odd": 10e-3, "error": -10e-3}}
    reach, step = offsets.trim_reach(sample_table()["trim"])
    for weak, strong in ((1, 2), (2, 1)):
        gains = {weak: {"even": 1.0, "odd": 0.7, "error": 1.0}, strong: {"even": 1.3, "odd": 1.0, "error": 1.0}}
        figures = evaluation(tmp_path, trimmed, gains=gains)[1]
        assert figures["trim_reach_mv"] == pytest.approx(0.7e3 * reach)
        assert figures["trim_gain_min"] == pytest.approx(0.7)
        assert figures["trim_gain_max"] == pytest.approx(1.3)


def test_worst_residual_in_either_order(tmp_path):
    base = {1: {"even": -16e-3, "odd": 16e-3, "error": -16e-3}, 2: {"even": -10e-3, "odd": 10e-3, "error": -10e-3}}
    for first, second in ((-7e-3, 4e-3), (4e-3, -7e-3)):
        trimmed = {seed: dict(values) for seed, values in base.items()}
        trimmed[1]["odd"] = 16e-3 + first
        trimmed[2]["error"] = -10e-3 + second
        assert evaluation(tmp_path, trimmed)[1]["offset_residual_mv"] == pytest.approx(7.0)


def test_worst_tap_step_in_either_sample(tmp_path):
    base = {1: {"even": -16e-3, "odd": 16e-3, "error": -16e-3}, 2: {"even": -10e-3, "odd": 10e-3, "error": -10e-3}}

    def taps(bad):
        def outputs(seed, code):
            even = -2e-3 * code + (3e-3 if seed == bad and code >= 32 else 0.0)
            return even, 3e-3 * code
        return outputs

    for bad in (1, 2):
        figures = evaluation(tmp_path, base, taps(bad))[1]
        assert figures["tap_monotonic_samples"] == 1
        assert figures["tap_dnl_min_lsb"] == pytest.approx(-1e-3 / ((126e-3 - 3e-3) / 63) - 1)


def test_trim_reach_takes_the_smaller_end_of_the_weakest_slicer():
    for order in ((0.12, 0.15, 0.14), (0.15, 0.12, 0.14), (0.14, 0.15, 0.12)):
        trims = {name: np.linspace(reach, -0.16, 127) for name, reach in zip(offsets.SLICERS, order)}
        reach, step = offsets.trim_reach(trims)
        assert reach == pytest.approx(0.12)
        assert step == pytest.approx(0.31 / 126)
    trims = {name: np.linspace(0.16, -0.11, 127) for name in offsets.SLICERS}
    assert offsets.trim_reach(trims)[0] == pytest.approx(0.11)


def test_evaluation_refuses_samples_that_disagree(tmp_path):
    with pytest.raises(OffsetError, match="disagree"):
        evaluation(tmp_path, {1: {"even": 0.0, "odd": 0.0, "error": 0.0}})


def test_read_training_refuses_garbled_lines(tmp_path):
    good = ("seed 4 boost_code 12 tap_code 20 level_code 30 trim_even -3 trim_odd 2 trim_error 0 converged 1 "
            "cal_timeout 0 lms_timeout 0 training_time_us 17.5 guess_even 1e-3 guess_odd 0 guess_error 0\n")
    assert offsets.read_training(write(tmp_path / "t.txt", good))[4]["trim_even"] == -3
    for bad, message in ((good.replace("trim_odd 2", "trim_odd 2.5"), "not a whole number"),
                         (good.replace("trim_odd 2 ", ""), "no trim_odd"),
                         (good.replace("trim_odd 2", "trim_odd 64"), "out of range"),
                         (good.replace("trim_odd 2", "trim_odd -64"), "out of range"),
                         (good.replace("boost_code 12", "boost_code 16"), "out of range"),
                         (good.replace("seed 4", "sample 4"), "expected `seed N`"),
                         (good + good, "given twice")):
        with pytest.raises(OffsetError, match=message):
            offsets.read_training(write(tmp_path / "t.txt", bad))


# COMMANDS

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.offsets", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_train_command_writes_the_samples_table_and_its_guesses(tmp_path):
    nominal = tables.write(tmp_path / "nominal.txt", sample_table())
    frontend = write(tmp_path / "frontend.txt", frontend_text((5,)))
    zero = probes(tmp_path / "zero_5.txt", {"even": 10e-3, "odd": -4e-3, "error": 2e-3},
                  gains={"even": 1.25, "odd": 0.8, "error": 1.0})
    harness = fake_harness(tmp_path, CONVERGED)
    out = tmp_path / "training.txt"
    result = run("train", "--nominal", nominal, "--frontend", frontend, "--zero", f"5:{zero}", "--binary", harness,
                 "--tables", tmp_path, "--out", out, *MEASURE)
    assert result.returncode == 0, result.stderr
    table = tables.read(tmp_path / "offset_table_5.txt")
    # Path offset at code 15: even 10 - (-16) = 26 mV, odd -4 - 16 = -20 mV, error 2 - (-16) = 18 mV.
    assert table["offset"]["even"][15] == pytest.approx(-26e-3, abs=1e-6)
    assert table["offset"]["odd"][15] == pytest.approx(20e-3, abs=1e-6)
    assert table["offset"]["error"][15] == pytest.approx(table["level"][0] - 18e-3, abs=1e-6)
    assert table["victim"] == pytest.approx(sample_table()["victim"], rel=1e-5)
    trims = sample_table()["trim"]
    assert table["trim"]["even"] == pytest.approx(1.25 * trims["even"], rel=1e-3)
    assert table["trim"]["odd"] == pytest.approx(0.8 * trims["odd"], rel=1e-3)
    trained = offsets.read_training(out)[5]
    assert (trained["boost_code"], trained["trim_even"], trained["trim_odd"], trained["trim_error"]) == (12, -2, 3, 1)
    assert trained["guess_even"] == pytest.approx(10e-3 - 1.25 * trims["even"][-2 + 63], abs=2e-5)
    assert trained["guess_odd"] == pytest.approx(-4e-3 - 0.8 * trims["odd"][3 + 63], abs=2e-5)


def test_figures_command_prints_every_figure_and_the_csv(tmp_path):
    nominal = tables.write(tmp_path / "nominal.txt", sample_table())
    frontend = write(tmp_path / "frontend.txt", frontend_text((5,)))
    zero = probes(tmp_path / "zero_5.txt", {"even": 10e-3, "odd": -4e-3, "error": 2e-3})
    training = write(tmp_path / "training.txt", "seed 5 boost_code 12 tap_code 20 level_code 30 trim_even -2 "
                     "trim_odd 3 trim_error 1 converged 1 cal_timeout 0 lms_timeout 0\n")
    residual = probes(tmp_path / "residual_5.txt", {"even": -10e-3, "odd": 18e-3, "error": -13e-3},
                      {"even": -2, "odd": 3, "error": 1})
    csv = tmp_path / "samples.csv"
    result = run("figures", "--nominal", nominal, "--frontend", frontend, "--zero", f"5:{zero}", "--training", training,
                 "--residual", f"5:{residual}", "--csv", csv, *MEASURE)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"offset_samples", "offset_sigma_mv", "offset_sigma_start_mv", "offset_sigma_trained_mv",
                            "offset_residual_mv", "offset_residual_even_mv", "offset_residual_odd_mv",
                            "offset_residual_error_mv", "offset_residual_seed", "cal_timeouts", "trim_reach_mv", "trim_step_max_mv",
                            "trim_gain_min", "trim_gain_max", "trim_cover_ratio", "tap_dnl_min_lsb",
                            "tap_monotonic_samples"}
    # Summer offsets at code 12: -13 mV even, +13 mV odd, so the residuals are 3, 5 and 0 mV.
    assert float(printed["offset_residual_mv"]) == pytest.approx(5.0, abs=1e-3)
    assert float(printed["offset_residual_odd_mv"]) == pytest.approx(5.0, abs=1e-3)
    assert float(printed["offset_residual_even_mv"]) == pytest.approx(3.0, abs=1e-3)
    assert printed["offset_residual_seed"] == "5"
    assert "worst residual: sample 5, odd slicer, +5.000 mV at trim +3" in result.stderr
    assert len(csv.read_text().splitlines()) == 4


def test_figures_command_fails_on_a_residual_that_misses_its_trim(tmp_path):
    nominal = tables.write(tmp_path / "nominal.txt", sample_table())
    frontend = write(tmp_path / "frontend.txt", frontend_text((5,)))
    zero = probes(tmp_path / "zero_5.txt", {"even": 10e-3, "odd": -4e-3, "error": 2e-3})
    training = write(tmp_path / "training.txt", "seed 5 boost_code 12 tap_code 20 level_code 30 trim_even -2 "
                     "trim_odd 3 trim_error 1 converged 1 cal_timeout 0 lms_timeout 0\n")
    residual = probes(tmp_path / "residual_5.txt", {"even": -10e-3, "odd": 18e-3, "error": -13e-3},
                      {"even": -2, "odd": 4, "error": 1})
    result = run("figures", "--nominal", nominal, "--frontend", frontend, "--zero", f"5:{zero}", "--training", training,
                 "--residual", f"5:{residual}", *MEASURE)
    assert result.returncode == 1
    assert "trim odd 3" in result.stderr


def test_sample_and_table_commands(tmp_path):
    nominal = tables.write(tmp_path / "nominal.txt", sample_table())
    frontend = write(tmp_path / "frontend.txt", frontend_text((5,)))
    zero = probes(tmp_path / "zero_5.txt", {"even": 10e-3, "odd": -4e-3, "error": 2e-3},
                  gains={"even": 1.0, "odd": 1.0, "error": 0.75})
    result = run("sample", "--nominal", nominal, "--frontend", frontend, "--zero", f"5:{zero}", *MEASURE)
    assert result.returncode == 0, result.stderr
    rows = write(tmp_path / "rows.txt", result.stdout)
    found, gains = offsets.read_offsets(rows)
    assert found["even"][0] == pytest.approx(-11e-3, abs=1e-6)
    assert gains["error"] == pytest.approx(0.75, rel=2e-3)
    out = tmp_path / "sample.txt"
    result = run("table", "--nominal", nominal, "--offsets", rows, "--out", out)
    assert result.returncode == 0, result.stderr
    assert tables.read(out)["offset"]["odd"][0] == pytest.approx(5e-3, abs=1e-6)
    assert tables.read(out)["trim"]["error"] == pytest.approx(0.75 * sample_table()["trim"]["error"], rel=3e-3)


def test_probes_command_known_answer_and_garbled_guess(tmp_path):
    nominal = tables.write(tmp_path / "nominal.txt", sample_table())
    frontend = write(tmp_path / "frontend.txt", frontend_text((5,)))
    trims = sample_table()["trim"]
    # Summer offsets at code 15 are -16 mV (even) and +16 mV (odd), so the path offsets are
    # guess - summer: even +106 mV, odd -116 mV, error -6 mV.
    result = run("probes", "--nominal", nominal, "--frontend", frontend, "--guess", "5:0.09,-0.1,-0.022")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    assert words[:2] == ["probe", "5"]
    codes = {name: int(words[3 + 3 * index]) for index, name in enumerate(offsets.SLICERS)}
    assert codes["even"] == int(np.argmin(np.abs(trims["even"] - 106e-3))) - 63 < 0
    assert codes["odd"] == int(np.argmin(np.abs(trims["odd"] + 116e-3))) - 63 > 0
    assert codes["error"] == offsets.GAIN_PROBE_LEAST
    assert float(words[4]) == pytest.approx(-trims["even"][codes["even"] + 63], rel=1e-5)
    for guess in ("5:0.09,-0.1", "5:0.09,x,0", "0.09,0.1,0"):
        result = run("probes", "--nominal", nominal, "--frontend", frontend, "--guess", guess)
        assert result.returncode == 1


@pytest.mark.parametrize("arguments, message", [
    (["sample", "--nominal", "absent.txt", "--frontend", "f", "--zero", "1:z", *MEASURE], "no such file"),
    (["table", "--nominal", "absent.txt", "--offsets", "o", "--out", "t"], "no such file"),
    (["probes", "--nominal", "absent.txt", "--frontend", "f", "--guess", "1:0,0,0"], "no such file"),
    (["check", "absent.txt", "back.txt", "--blocks", "xsum_e"], "no such file"),
])
def test_commands_fail_on_missing_input(tmp_path, arguments, message):
    result = run(*[str(tmp_path / word) if word in ("absent.txt", "back.txt") else word for word in arguments])
    assert result.returncode == 1
    assert message in result.stderr


def test_seeded_paths_refuse_garbled_items():
    assert offsets.seeded_paths(["3:/tmp/a:b"]) == {3: "/tmp/a:b"}
    for items, message in ((["3"], "SEED:PATH"), (["x:/tmp/a"], "not an integer"), (["3:a", "3:b"], "twice")):
        with pytest.raises(OffsetError, match=message):
            offsets.seeded_paths(items)


# SAME DRAW IN THE OFFSET DECKS AND IN THE LANE

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ("rx_term", "rx_ctle", "rx_summer", "rx_slicer", "rx_errslicer", "rx_demux", "rx_clkbuf")


def draw_check(folder, lane_seed, offset_seed):
    """The offset bench's draw check on xrx.xslice_e, with the offset decks drawn from offset_seed."""
    for tool in ("ngspice", "tclsh"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the draws cannot be compared")
    osdi = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
    models = PDK_ROOT / "asap7/models/ngspice/7nm_TT.pm"
    for path in (osdi, models):
        if not path.is_file():
            pytest.fail(f"{path} is missing, so the draws cannot be compared")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    header = write(folder / "header.spice", f"* tt\n.include {models}\n.option seed=1\n.temp 25\n"
                                            ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    netlist = write(folder / "cells.spice", "\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in CELLS))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25", SIGNOFF_PROCESS="tt",
                       SIGNOFF_RSCALE="1.0", SIGNOFF_CSCALE="1.0", SPICE_USERINIT_DIR=str(folder))
    script = (f"source bench/lib.tcl\nforeach file {{lane model steps offset}} {{source bench/$file.tcl}}\n"
              f"set alters [wurrel::offset_draws {offset_seed}]\n"
              f"puts \"mismatches [wurrel::offset_draw_check {lane_seed} [dict create {lane_seed} "
              f"[dict get $alters {offset_seed}]] xslice_e]\"\n")
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return int(result.stdout.split("mismatches")[-1])


def test_one_seed_draws_the_same_slicer_in_the_offset_decks_and_in_the_lane(tmp_path):
    assert draw_check(tmp_path, 3, 3) == 0
    lane = offsets.read_draws(tmp_path / "offset_check_lane.txt")
    assert len(offsets.block_draws(lane, ["xslice_e"])) == 136
    header = (tmp_path / "offset_check_lane.sp").read_text()
    assert f".include {tmp_path / 'header_seed3.spice'}" in header and "mismatch=1" in header
    assert ".option seed=3" in (tmp_path / "header_seed3.spice").read_text()


def test_draw_check_tells_two_seeds_apart(tmp_path):
    assert draw_check(tmp_path, 3, 4) == 136


@pytest.mark.parametrize("header, seed, message", [
    ("* tt\n.param vdd=0.7\n", 3, "holds 0 `.option seed` lines"),
    ("* tt\n.option seed=1\n.option seed=2\n", 3, "holds 2 `.option seed` lines"),
    ("* tt\n.option seed=1\n", "x", "is not a positive integer"),
])
def test_seeded_header_refuses_a_header_it_cannot_seed(tmp_path, header, seed, message):
    path = write(tmp_path / "header.spice", header)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(path))
    script = f"source bench/lib.tcl\nsource bench/offset.tcl\nputs [wurrel::seeded_header {seed}]\n"
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1
    assert message in result.stderr


def test_gain_probe_guess_follows_the_flip_at_trim_0(tmp_path):
    script = ("source bench/lib.tcl\nsource bench/steps.tcl\n"
              "puts [join [wurrel::steps_next_guess e {trim 0 trim -12} {} {e,1 {0.004 0.009} e,2 {relative -0.06 0.008}}] \\n]\n")
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = [line.strip() for line in result.stdout.splitlines()]
    first, second = lines.index("if $k_e eq 1"), lines.index("if $k_e eq 2")
    assert lines[first + 1:first + 3] == ["let guess = 4.000000e-03", "let width = 9.000000e-03"]
    assert lines[second + 1:second + 3] == ["let guess = $r_e_1 + (-6.000000e-02)", "let width = 8.000000e-03"]



# SEEDS OF THE RUN

def seed_list(text=None):
    environment = dict(os.environ)
    environment.pop("WURREL_OFFSET_SEEDS", None)
    if text is not None:
        environment["WURREL_OFFSET_SEEDS"] = text
    script = "source bench/lib.tcl\nsource bench/offset.tcl\nputs [wurrel::offset_seed_list]\n"
    return subprocess.run(["tclsh"], input=script, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_the_bench_keeps_its_own_seeds_without_the_variable():
    result = seed_list()
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(seed) for seed in range(1, 21)]


@pytest.mark.parametrize("text, seeds", [("503 501 502", ["503", "501", "502"]), ("501,520", ["501", "520"]),
                                         (" 7 ,\t9 ", ["7", "9"]), ("08", ["8"])])
def test_the_variable_replaces_the_seeds_in_its_own_order(text, seeds):
    result = seed_list(text)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == seeds


@pytest.mark.parametrize("text, message", [("", "holds no seed"), (" , ", "holds no seed"),
                                           ("501 0", "'0' is not one"), ("501 -3", "'-3' is not one"),
                                           ("501 5x", "'5x' is not one"), ("1.5", "'1.5' is not one"),
                                           ("501 502 501", "names a seed twice")])
def test_a_garbled_seed_list_fails(text, message):
    result = seed_list(text)
    assert result.returncode == 1
    assert message in result.stderr


# WORST RESIDUAL

def test_worst_residual_names_its_sample_and_slicer_in_either_order():
    small = {"seed": 3, "slicer": "even", "residual_mv": 4.0, "trim": -5, "trim_gain": 1.1}
    large = {"seed": 17, "slicer": "error", "residual_mv": -6.5, "trim": 40, "trim_gain": 0.9}
    for rows in ([small, large], [large, small]):
        line = offsets.worst_residual(rows)
        assert line.startswith("worst residual: sample 17, error slicer, -6.500 mV at trim +40")
    with pytest.raises(OffsetError, match="no sample"):
        offsets.worst_residual([])
