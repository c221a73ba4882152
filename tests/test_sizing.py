import math

import klayout.db as db
import pytest

from autra import schematic
from sizing import area, design, report, score, sensitivity

from conftest import ROOT


# levers and schematics

def test_a_point_sets_the_size_fields(tmp_path):
    point = dict(design.FIRST, pair_fingers=10, pair_finger_um=12.5, mb_l_um=0.8, vrefn=0.62)
    texts = design.schematics(point)
    for cell, text in texts.items():
        (tmp_path / f"{cell}.spice").write_text(text)
    pair = schematic.read(tmp_path / "source_pair.spice", "source_pair").instance("MA")
    assert pair.params["w"] == pytest.approx(125e-6) and pair.params["ng"] == 10
    mb = schematic.read(tmp_path / "folder.spice", "folder").instance("MBP")
    assert mb.params["l"] == pytest.approx(0.8e-6)
    assert ".param vrefn=0.62 vrefp=1.16" in design.references(point)


def test_only_size_fields_change():
    point = dict(design.FIRST, mc_l_um=0.2)
    before = (ROOT / "cells" / "folder.spice").read_text().splitlines()
    after = design.schematics(point)["folder"].splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        assert [word.split("=")[0] for word in old.split()] == [word.split("=")[0] for word in new.split()]


def test_the_dummy_is_narrower_by_its_ratio():
    point = dict(design.FIRST, m1_finger_um=10.0, dummy_ratio=0.99)
    sizes = design.sizes(point)
    assert sizes["rgc_source"]["XM1"] == (390.0, 1.2, 39)
    w, l, fingers = sizes["rgc_source_dummy"]["XM1"]
    assert fingers == 39 and w / fingers == pytest.approx(9.9)


@pytest.mark.parametrize("change, words", [
    ({"pair_fingers": 5}, "pair_fingers = 5 is not an integer"),
    ({"mb_ua": 630}, "mb_ua = 630 lies outside"),
    ({"mb_ua": 370}, "mb_ua = 370 lies outside"),
    ({"span": 0.495}, "span = 0.495 lies outside"),
    ({"vrefn": 0.66, "span": 0.545}, "lies above VDD"),
    ({"load_l_um": float("nan")}, "not a number"),
    ({"nokit": 1}, "unknown nokit"),
])
def test_an_illegal_point_is_refused(change, words):
    with pytest.raises(design.DesignError, match=words):
        design.sizes(dict(design.FIRST, **change))


def test_spacing_just_at_the_limit_is_taken():
    design.check(dict(design.FIRST, vrefn=0.6, span=0.5))
    design.check(dict(design.FIRST, vrefn=0.64, span=0.56))


def test_a_missing_lever_or_instance_is_named():
    point = dict(design.FIRST)
    del point["booster_ua"]
    with pytest.raises(design.DesignError, match="lacks booster_ua"):
        design.sizes(point)
    with pytest.raises(design.DesignError, match="has no instance XNOPE"):
        design.resize("* t\nXMA a b c d sg13_lv_nmos w=1u l=1u ng=1\n", {"XNOPE": (1, 1, 1)}, "cell")
    with pytest.raises(design.DesignError, match="XMA has no ng field"):
        design.resize("* t\nXMA a b c d sg13_lv_nmos w=1u l=1u\n", {"XMA": (2, 1, 2)}, "cell")


def test_wiring_goes_inside_the_folder_only():
    text = design.wired((ROOT / "cells" / "folder.spice").read_text())
    body = text[text.index(".subckt folder"):text.index(".ends")]
    for net, farads in design.WIRING.items():
        assert f"CW{net} {net} VSS {farads}f" in body


# margins and the worst row

def test_margins_just_past_each_limit():
    assert score.margin(600.01, 600, None) > 0 > score.margin(599.99, 600, None)
    assert score.margin(1.4999, None, 1.5) > 0 > score.margin(1.5001, None, 1.5)
    assert score.margin(-3.99, -4, 4) > 0 > score.margin(-4.01, -4, 4)
    assert score.margin(3.99, -4, 4) > 0 > score.margin(4.01, -4, 4)
    assert score.margin(660, 600, None) == pytest.approx(0.1)
    assert score.margin(2, 2, 2) == math.inf and score.margin(1, 2, 2) == -1


@pytest.mark.parametrize("value", [None, "1.0", float("nan"), True])
def test_a_garbled_figure_is_refused(value):
    with pytest.raises(score.ScoreError):
        score.margin(value, 0, 1)


def _results(first, second):
    common = {"dc.crossings": 2, "dc.crossing_error_t1_mv": 0.1, "dc.crossing_error_t3_mv": -0.1, "sigma.t1_mv": 1.0,
              "sigma.t3_mv": 1.0}
    return {"slow_hot": common | {"ac.bandwidth_mhz": first}, "fast_hot": common | {"ac.bandwidth_mhz": second}}


@pytest.mark.parametrize("first, second", [(640.0, 700.0), (700.0, 640.0)])
def test_the_worst_corner_is_found_in_either_order(first, second):
    table = [score.Row("bandwidth", "ac.bandwidth_mhz", 600, None, tuple(score.CORNERS))]
    worst, judgements, _ = score.score(_results(first, second), 1000.0, table)
    assert worst == pytest.approx(40 / 600)
    assert min(judgements)[2] == ("slow_hot" if first < second else "fast_hot")


@pytest.mark.parametrize("mean", [0.5, -0.5])
def test_the_signed_crossing_takes_its_nearer_end(mean):
    table = [score.Row("crossing_error_t1", "dc.crossing_error_t1_mv", -4, 4, ("slow_hot",))]
    results = {"slow_hot": {"dc.crossings": 2, "dc.crossing_error_t1_mv": mean, "sigma.t1_mv": 1.0}}
    worst, judgements, _ = score.score(results, 0.0, table)
    assert judgements[0][3] == pytest.approx(mean + math.copysign(3, mean))
    assert worst == pytest.approx(0.5 / 4)


def test_a_missing_figure_fails_the_trial():
    table = [score.Row("swing", "dc.swing_mv", 100, None, ("slow_hot",))]
    with pytest.raises(score.ScoreError, match="no dc.swing_mv at slow_hot"):
        score.score({"slow_hot": {"dc.crossings": 2}}, 0.0, table)


def test_rows_without_a_run_are_listed_not_judged():
    table = [score.Row("readout_shift", "readout.shift_ua", 0.5, None, tuple(score.CORNERS)),
             score.Row("area", "folder.area_um2", None, 20000, ())]
    worst, _, unjudged = score.score({"typical": {"dc.crossings": 2}}, 18000.0, table)
    assert unjudged == ["readout_shift"] and worst == pytest.approx(0.1)


def test_every_row_of_the_tables_is_read():
    names = {row.name for row in score.rows()}
    assert {"crossing_error_t1", "bandwidth", "supply_current", "area", "tail_headroom", "readout_settle"} <= names
    assert "bandwidth_low_supply" not in names


def test_absolute_statistic_against_the_folded_normal():
    # mean 0: E|e| = sigma sqrt(2/pi), sd|e| = sigma sqrt(1 - 2/pi)
    assert score.absolute_statistic(0.0, 1.0) == pytest.approx(math.sqrt(2 / math.pi) + 3 * math.sqrt(1 - 2 / math.pi))
    # far from zero the fold does nothing
    assert score.absolute_statistic(-10.0, 1.0) == pytest.approx(13.0)


# sensitivity parsing

NETLIST = """* t
.subckt inner A B
XM1 A B X VSS sg13_lv_nmos w=1u l=1u ng=1
XR1 X VSS VSS rppd w=1u l=2u
.ends
.subckt folder P Q
XI P Q inner
XMBP P Q VDD VDD sg13_lv_pmos w=2u l=1u ng=1
CWP P VSS 1f
.ends
"""


def test_flatten_names_children_after_their_parents():
    lines = sensitivity.flatten(NETLIST)
    # VSS is not a port of inner, so it is inner's own net there
    assert "XI_XM1 P Q XI_X XI_VSS sg13_lv_nmos w=1u l=1u ng=1" in lines
    assert "XI_XR1 XI_X XI_VSS XI_VSS rppd w=1u l=2u" in lines
    assert "CWP P VSS 1f" in lines


def test_instrument_puts_a_source_on_each_device():
    lines, devices = sensitivity.instrument(sensitivity.flatten(NETLIST), ["XI_XM1", "XI_XR1"])
    assert list(devices) == ["XI_XM1", "XI_XR1"]
    assert any(line.startswith("BS_XI_XM1 XI_XM1_G Q V = abs(v(slot) - 2)") for line in lines)
    assert any(line.startswith("BS_XI_XR1 XI_XR1_A XI_X V = abs(v(slot) - 3)") for line in lines)
    with pytest.raises(sensitivity.SensitivityError, match="no device XNONE"):
        sensitivity.instrument(sensitivity.flatten(NETLIST), ["XNONE"])


def test_flatten_refuses_a_missing_top():
    with pytest.raises(sensitivity.SensitivityError, match="no subcircuit folder"):
        sensitivity.flatten(".subckt other A\n.ends\n")


def _blocks(differences):
    return [(["v-sweep", "v(outp)", "v(outn)"], [[index, value, 0.0] for index, value in enumerate(run)])
            for run in differences]


OUTPUT = "begin operating point 1\nq = 0.5\nend operating point 1\nbegin operating point 2\nq = 0.6\nend operating point 2\n"


def test_shifts_against_a_hand_value():
    # gain 2 V/V (1 mV over the 0.5 mV step); a step of 4 mV at the output moves the crossing by -2 mV
    devices = {"XA": None}
    found, points = sensitivity.shifts(_blocks([[0.0, 1e-3, 4e-3], [0.0, -1e-3, 4e-3]]), OUTPUT, devices)
    assert found["XA"] == pytest.approx([-2.0, 2.0])
    assert points[1]["q"] == 0.6


def test_shifts_refuse_a_short_or_missing_sweep():
    with pytest.raises(sensitivity.SensitivityError, match="expected 3"):
        sensitivity.shifts(_blocks([[0.0, 1e-3], [0.0, 1e-3]]), OUTPUT, {"XA": None})
    with pytest.raises(sensitivity.SensitivityError, match="1 sweeps"):
        sensitivity.shifts(_blocks([[0.0, 1e-3, 0.0]]), OUTPUT, {"XA": None})
    with pytest.raises(sensitivity.SensitivityError, match="no operating point at crossing 2"):
        sensitivity.shifts(_blocks([[0.0, 1e-3, 0.0]] * 2), OUTPUT.split("begin operating point 2")[0], {"XA": None})


def test_device_sigmas_need_every_copy():
    devices = {"XA": ("mos", ["d", "g", "s", "b"], "sg13_lv_nmos", [])}
    currents = "\n".join(f"va0_{crossing}_{copy}#branch = {1e-6 * (1 + 0.01 * copy)}" for crossing in (1, 2) for copy in range(3))
    text = f"begin currents 1\n{currents}\nend currents 1\nbegin currents 2\n{currents}\nend currents 2\n"
    with pytest.raises(sensitivity.SensitivityError, match="no current for 1 copies"):
        sensitivity.device_sigmas(text, devices, copies=4)
    with pytest.raises(sensitivity.SensitivityError, match="no currents of run 2"):
        sensitivity.device_sigmas(text.split("begin currents 2")[0], devices, copies=3)


def test_device_sigma_against_a_hand_value():
    # currents 1.00, 1.01, 1.02 uA: sample sigma 0.01 uA; gm 10 uS from a 1 mV step gives 1 mV
    devices = {"XA": ("mos", ["d", "g", "s", "b"], "sg13_lv_nmos", [])}
    first = "\n".join(f"va0_{c}_{k}#branch = {1e-6 + 1e-8 * k}" for c in (1, 2) for k in range(3))
    second = "\n".join(f"va0_{c}_{k}#branch = {1e-6 + 1e-8 * k + 1e-8}" for c in (1, 2) for k in range(3))
    text = f"begin currents 1\n{first}\nend currents 1\nbegin currents 2\n{second}\nend currents 2\n"
    assert sensitivity.device_sigmas(text, devices, copies=3)["XA"] == pytest.approx([1.0, 1.0])


def test_crossing_sigma_is_the_root_sum_of_squares():
    total, terms = sensitivity.crossing_sigmas({"XA": [1.0, 0.5], "XB": [-2.0, 0.0]}, {"XA": [3.0, 2.0], "XB": [2.0, 1.0]})
    assert total == pytest.approx([5.0, 1.0])
    assert sensitivity.group_sigmas(terms, {"both": ["XA", "XB"], "one": ["XB"]})["one"] == pytest.approx([4.0, 0.0])


# the chosen sizes in the schematics

def test_sizes_line_follows_the_opening_comments():
    text = report.named("* title\n* sizes: sizing study old\n* more title\n\n.subckt a\n.ends\n", "* sizes: sizing study new")
    assert text.splitlines()[:4] == ["* title", "* more title", "* sizes: sizing study new", ""]


def test_admittance_against_a_hand_rc():
    # 2 mS in parallel with 500 fF driven by 1 A: v = 1 / (G + j w C)
    from sizing import evaluate

    rows = []
    for frequency in (1e5, 1e6, 1e7, 5e7, 1e8):
        voltage = 1 / complex(2e-3, 2 * math.pi * frequency * 500e-15)
        rows.append([frequency, voltage.real, voltage.imag])
    conductance, capacitance = evaluate.admittance((["frequency", "v(fp)", "v(fp)"], rows))
    assert conductance == pytest.approx(2.0) and capacitance == pytest.approx(500.0)
    with pytest.raises(evaluate.TrialError, match="no point at"):
        evaluate.admittance((["frequency", "v(fp)", "v(fp)"], rows[:3]))
    with pytest.raises(evaluate.TrialError, match="no complex v\\(fp\\)"):
        evaluate.admittance((["frequency", "v(fp)"], [row[:2] for row in rows]))


def test_the_journal_is_the_default_and_an_rdb_url_is_taken(tmp_path):
    import optuna

    from sizing import study

    journal = study.storage(None, tmp_path)
    optuna.create_study(study_name="journal", storage=journal)
    assert (tmp_path / "journal.log").is_file()
    url = f"sqlite:///{tmp_path / 'study.db'}"
    assert study.storage(url, tmp_path) == url
    optuna.create_study(study_name="rdb", storage=url)
    assert optuna.get_all_study_summaries(url)[0].study_name == "rdb"


def _study_with(tmp_path, point):
    import optuna

    from sizing import study

    result = optuna.create_study(study_name="chosen", storage=study.storage(None, tmp_path), direction="maximize")
    result.set_user_attr("seed", 9)
    result.set_user_attr("ranges", "plan")
    distributions = {lever.name: optuna.distributions.FloatDistribution(lever.low, lever.high) for lever in design.LEVERS}
    result.add_trial(optuna.trial.create_trial(params=point, distributions=distributions, value=0.05))
    return result


def test_write_puts_the_chosen_sizes_into_the_schematics(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in design.CELLS:
        (cells / f"{cell}.spice").write_text((ROOT / "cells" / f"{cell}.spice").read_text())
    references = tmp_path / "references.spice"
    references.write_text((ROOT / design.REFERENCES).read_text())
    point = dict(design.FIRST, mb_l_um=0.9, vrefn=0.62)
    _study_with(tmp_path, point)

    written = report.write_chosen(tmp_path, None, "chosen", cells_dir=cells, references=references)
    assert len(written) == len(design.CELLS) + 1
    folder = (cells / "folder.spice").read_text()
    assert "* sizes: sizing study chosen, trial 0 of 1 (seed 9, ranges plan)" in folder.splitlines()[:4]
    assert "XMBP FP VBP VDD VDD sg13_lv_pmos w=80u l=0.9u ng=8 m=1" in folder
    assert ".param vrefn=0.62 vrefp=1.16" in references.read_text()


def test_write_leaves_everything_when_a_schematic_is_missing(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in design.CELLS[:-1]:
        (cells / f"{cell}.spice").write_text((ROOT / "cells" / f"{cell}.spice").read_text())
    references = tmp_path / "references.spice"
    references.write_text((ROOT / design.REFERENCES).read_text())
    _study_with(tmp_path, dict(design.FIRST, mb_l_um=0.9))
    before = {path: path.read_text() for path in [*cells.iterdir(), references]}
    with pytest.raises(FileNotFoundError):
        report.write_chosen(tmp_path, None, "chosen", cells_dir=cells, references=references)
    assert {path: path.read_text() for path in [*cells.iterdir(), references]} == before
    with pytest.raises(report.ReportError, match="no study named other"):
        report.write_chosen(tmp_path, None, "other", cells_dir=cells, references=references)


def test_a_crossing_without_gain_is_named():
    with pytest.raises(sensitivity.NoGain):
        sensitivity.shifts(_blocks([[0.0, 0.0, 4e-3], [0.0, -1e-3, 4e-3]]), OUTPUT, {"XA": None})


def test_regulation_current_and_least_shift():
    points = []
    for scale in (1.0, 2.0):
        point = {f"@n.{sink.lower()}.nsg13_lv_nmos[ids]": scale * 1e-6 for sink in sensitivity.REGULATION}
        point["@n.xmssn.nsg13_lv_nmos[ids]"] = 0.5e-6 * scale
        points.append(point)
    total, shift = sensitivity.regulation(points)
    assert total == pytest.approx(2 * 5.5) and shift == pytest.approx(0.5)
    assert sensitivity.regulation(points[::-1]) == (total, shift)
    del points[1]["@n.xmst.nsg13_lv_nmos[ids]"]
    with pytest.raises(sensitivity.SensitivityError, match="no current of XMST"):
        sensitivity.regulation(points)


def test_a_partial_bench_is_judged_where_it_gave_its_figure():
    table = [score.Row("readout_current", "readout.readout_ua", None, 60, ("typical", "fast_hot")),
             score.Row("servo_phase_margin", "readout.servo_phase_margin_deg", 45, None, ("typical",))]
    worst, judgements, unjudged = score.score({"typical": {"readout.readout_ua": 54.0}, "fast_hot": {}}, 0.0, table)
    assert [judgement[2] for judgement in judgements] == ["typical"] and worst == pytest.approx(0.1)
    assert unjudged == ["servo_phase_margin"]


def test_the_frontier_takes_the_best_bandwidth_within_each_level():
    rows = [
        {"state": "COMPLETE", "crossing_mv": 3.5, "bandwidth_mhz": 500.0, "others": 0.1, "trial": 0},
        {"state": "COMPLETE", "crossing_mv": 3.9, "bandwidth_mhz": 640.0, "others": -0.2, "trial": 1},
        {"state": "COMPLETE", "crossing_mv": 3.59, "bandwidth_mhz": 520.0, "others": -0.1, "trial": 2},
        {"state": "FAIL", "crossing_mv": None, "bandwidth_mhz": None, "others": None, "trial": 3},
    ]
    for order in (rows, rows[::-1]):
        found = report.frontier(order)
        assert found["3.6"]["any"]["trial"] == 2 and found["3.6"]["others_hold"]["trial"] == 0
        assert found["4.0"]["any"]["trial"] == 1 and found["4.0"]["others_hold"]["trial"] == 0
    assert report.frontier(rows[3:])["4.5"] == {"any": None, "others_hold": None}


def test_cached_area_is_redrawn_when_the_layout_code_changes(tmp_path, monkeypatch):
    drawn = []

    def fake_build(cell, out, cells_dir=None):
        drawn.append(cell)
        return db.DBox(0, 0, 10, 10 + len(drawn))

    monkeypatch.setattr(area, "_cache_path", lambda: tmp_path / "area_cache.json")
    monkeypatch.setattr(area, "build", fake_build)
    assert area.drawn_area("rgc_source", "text") == pytest.approx(110)
    assert area.drawn_area("rgc_source", "text") == pytest.approx(110)
    monkeypatch.setattr(area, "_generators", lambda: "another generator")
    assert area.drawn_area("rgc_source", "text") == pytest.approx(120)
    assert drawn == ["rgc_source", "rgc_source"]


@pytest.mark.parametrize("fingers, finger_um, expected", [(3, 6.0, (18.0, 0.2, 4)), (4, 6.0, (24.0, 0.2, 4)),
                                                           (3, 3.25, (9.76, 0.2, 4))])
def test_matched_device_takes_an_even_finger_count_at_its_width(fingers, finger_um, expected):
    assert design.paired(fingers, finger_um, 0.2) == pytest.approx(expected)


def test_booster_sink_is_split_into_an_even_count():
    point = dict(design.FIRST, booster_ua=30)
    w, l, fingers = design.sizes(point)["folder"]["XMBSP"]
    assert fingers % 2 == 0 and w == pytest.approx(30.0)
