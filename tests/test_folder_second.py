import re
import shutil

import pytest

from autra import measure

from conftest import CASES, ROOT, run_ngspice

CELLS = ["resistor_string", "source_pair", "rgc_source", "rgc_source_dummy", "folder"]


def simulate(folder, deck, bench):
    (folder / "cells.sp").write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    body = (ROOT / "benches" / bench).read_text().split(".control")[0].splitlines()[1:]
    references = (ROOT / "benches" / "references.spice").read_text()
    (folder / "bench_body.sp").write_text(references + "\n".join(body) + "\n")
    shutil.copy(CASES / "folder_second" / deck, folder)
    output = run_ngspice(folder, deck)
    found = dict(re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", output, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def test_crossings_and_swing_against_ngspice_measures(tmp_path):
    measured = simulate(tmp_path, "dc_meas.sp", "dc.sp")
    (names, rows), = measure.read_wrdata(tmp_path / "dc.dat")
    figures = measure.fold(names, rows)
    assert figures["crossings"] == 2

    # crossings: autra's linear interpolation against ngspice's meas when, on the same sweep
    taps = (rows[0][names.index("v(t1)")], rows[0][names.index("v(t3)")])
    signed = [measured["first"] - taps[0], measured["second"] - taps[1]]
    assert figures["crossing_error_t1_mv"] == pytest.approx(1e3 * signed[0], abs=0.02)
    assert figures["crossing_error_t3_mv"] == pytest.approx(1e3 * signed[1], abs=0.02)
    assert figures["crossing_error_mv"] == pytest.approx(1e3 * max(map(abs, signed)), abs=0.02)

    # readout level and FP - FN at the crossings, against ngspice's find at the same crossings
    levels = [measured["first_level"], measured["second_level"]]
    assert figures["level_error_mv"] == pytest.approx(1e3 * max(levels, key=abs), abs=0.02)
    assert figures["fp_fn_t1_mv"] == pytest.approx(1e3 * measured["first_split"], abs=0.02)
    assert figures["fp_fn_t3_mv"] == pytest.approx(1e3 * measured["second_split"], abs=0.02)

    # swing: the smallest of ngspice's maxima of |OUTP - OUTN| in the three intervals, within 1 mV
    peaks = [measured["low_peak"], measured["middle_peak"], measured["high_peak"]]
    assert figures["swing_mv"] == pytest.approx(1e3 * min(peaks), abs=1.0)
    print(f"crossing errors {figures['crossing_error_t1_mv']:.4f} and {figures['crossing_error_t3_mv']:.4f} mV "
          f"against {1e3 * signed[0]:.4f} and {1e3 * signed[1]:.4f} mV, swing {figures['swing_mv']:.2f} mV "
          f"against {1e3 * min(peaks):.2f} mV, level error {figures['level_error_mv']:.4f} mV "
          f"against {1e3 * max(levels, key=abs):.4f} mV")


def test_readout_against_ngspice_measures(tmp_path):
    # a behavioural folder: level 4 and -6.6 mV and FP - FN 3 and -2.3 mV at crossings 2 mV above T1
    # and 3 mV below T3, so a factor of 2, a swapped sign or a swapped crossing is caught
    shutil.copy(CASES / "folder_second" / "readout_meas.sp", tmp_path)
    output = run_ngspice(tmp_path, "readout_meas.sp")
    measured = {name: 1e3 * float(value)
                for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", output, re.MULTILINE)}
    (names, rows), = measure.read_wrdata(tmp_path / "dc.dat")
    figures = measure.fold(names, rows)
    assert figures["crossings"] == 2

    assert measured["first_level"] == pytest.approx(4.0, abs=0.01)
    assert measured["second_level"] == pytest.approx(-6.6, abs=0.01)
    assert measured["first_split"] == pytest.approx(3.0, abs=0.01)
    assert measured["second_split"] == pytest.approx(-2.3, abs=0.01)
    assert figures["level_error_mv"] == pytest.approx(measured["second_level"], abs=0.01)
    assert figures["fp_fn_t1_mv"] == pytest.approx(measured["first_split"], abs=0.01)
    assert figures["fp_fn_t3_mv"] == pytest.approx(measured["second_split"], abs=0.01)
    assert figures["crossing_error_t1_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["crossing_error_t3_mv"] == pytest.approx(-3.0, abs=0.01)


def test_bandwidth_against_ngspice_measure(tmp_path):
    measured = simulate(tmp_path, "ac_meas.sp", "ac.sp")
    figures = measure.bandwidth(measure.read_wrdata(tmp_path / "ac.dat"))
    lowest = min(measured["first_edge"], measured["second_edge"])
    print(f"bandwidth {figures['bandwidth_mhz']:.1f} MHz against {lowest / 1e6:.1f} MHz")
    assert figures["bandwidth_mhz"] == pytest.approx(lowest / 1e6, rel=0.02)
