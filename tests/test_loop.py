import math
import re
import shutil

import pytest

from autra import loop, measure
from autra.rgc_source import DEVICES

from conftest import CASES, ROOT, kit_spiceinit, run_ngspice

SCHEMATIC = ROOT / "cells" / "rgc_source.spice"


def instances(text, cell=loop.COPY):
    """{instance: (drain, gate, source)} of the MOS lines of a subcircuit."""
    _, body = loop.subcircuit(text, cell)
    found = {}
    for line in body:
        words = line.split()
        if len(words) > 5 and words[5].lower() in loop.MODELS:
            found[words[0]] = tuple(words[1:4])
    return found


def extracted_like():
    """rgc_source as an extraction writes it: lower-case inner nets, two fingers a device, one of them
    turned round, a dummy, coupling capacitors and a continuation line."""
    lines = [".subckt rgc_source OUT VX IBIAS VDD VSS"]
    number = 0
    for name, (model, gate, source, drain) in DEVICES.items():
        def net(name):
            return name if name in ("OUT", "VX", "IBIAS", "VDD", "VSS") else name.lower()
        bulk = "VSS" if model.endswith("nmos") else "VDD"
        for turned in (False, True):
            ends = (net(source), net(drain)) if turned else (net(drain), net(source))
            lines.append(f"X{number} {ends[0]} {net(gate)} {ends[1]} {bulk} {model} ad=1p pd=4u as=1p ps=4u")
            lines.append("+ w=1u l=1u pre_layout=0")
            number += 1
    lines += [f"X{number} VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u", "Cw0 g2 x 2.3e-15", "Cw1 f1 VSS 1.1e-15",
              ".ends rgc_source"]
    return "\n".join(lines) + "\n"


# the cut copy

def test_schematic_cut_at_the_gate_of_m2():
    text = loop.cut_copy(SCHEMATIC.read_text())
    assert text.splitlines()[0] == ".subckt rgc_source_loop OUT VX IBIAS VDD VSS G2 G2B F1 F1C F2 F2C"
    devices = instances(text)
    assert devices["XM2"] == ("OUT", "G2B", "X")
    assert devices["XMNC1"][2] == "F1C" and devices["XMNC2"][2] == "F2C"
    assert devices["XMCC"][1] == "G2"
    assert set(devices) == {f"X{name}" for name in DEVICES}


def test_extracted_fingers_are_all_cut():
    text = loop.cut_copy(extracted_like())
    devices = instances(text)
    assert devices["XM2"] == ("OUT", "G2B", "x") and devices["XM2_2"] == ("x", "G2B", "OUT")
    assert devices["XMNC1"][2] == "F1C" and devices["XMNC1_2"][0] == "F1C"
    assert "X{}".format(2 * len(DEVICES)) in devices
    assert "Cw0 g2 x 2.3e-15" in text


def test_missing_cascode_refused():
    text = re.sub(r"(?m)^XM2 .*\n", "", SCHEMATIC.read_text())
    with pytest.raises(loop.LoopError, match="no instance of M2 found"):
        loop.cut_copy(text)


def test_missing_subcircuit_refused():
    with pytest.raises(loop.LoopError, match="no subcircuit rgc_source"):
        loop.cut_copy(SCHEMATIC.read_text().replace(".subckt rgc_source", ".subckt nokit_source"))


def test_port_clash_refused():
    text = SCHEMATIC.read_text().replace(".subckt rgc_source OUT VX IBIAS VDD VSS", ".subckt rgc_source OUT VX IBIAS VDD VSS G2B")
    with pytest.raises(loop.LoopError, match="already has a port"):
        loop.cut_copy(text)


def test_command_refuses_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([str(ROOT / "benches" / "rgc_op.sp")]) == 1
    assert "SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER not set" in capsys.readouterr().err


# the bench on the schematic, and its phase margin against the closed loop's ringing

TYPICAL = ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.temp 27\n.param vdd=1.2\n"


def run_bench(folder, monkeypatch):
    kit_spiceinit(folder)
    (folder / "header.spice").write_text(TYPICAL)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    output = loop.run(ROOT / "benches" / "rgc_op.sp", folder, SCHEMATIC, folder / "header.spice")
    return measure.rgc_op(output, folder)


def ringing(folder):
    """Damping ratio and ringing frequency of node X after a current step into it, from the first peak and trough."""
    shutil.copy(SCHEMATIC, folder / "rgc_source.spice")
    shutil.copy(CASES / "loop" / "ring.sp", folder)
    run_ngspice(folder, "ring.sp")
    (names, rows), = measure.read_wrdata(folder / "ring.dat")
    times = [row[0] for row in rows]
    node = [row[names.index("v(xdut.x)")] for row in rows]
    start = next(index for index, time in enumerate(times) if time >= 10e-9)
    settled = sum(node[-20:]) / 20
    peak = max(range(start, len(node)), key=lambda index: node[index])
    trough = min(range(peak, len(node)), key=lambda index: node[index])
    decrement = math.log((node[peak] - settled) / (settled - node[trough]))
    damping = decrement / math.sqrt(math.pi ** 2 + decrement ** 2)
    return damping, 1 / (2 * (times[trough] - times[peak]))


def margin_of_damping(damping):
    """Phase margin of a two-pole loop whose closed loop has this damping ratio."""
    crossing = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan(2 * damping / crossing))


def test_phase_margin_against_closed_loop_ringing(tmp_path, monkeypatch):
    bench = tmp_path / "bench"
    ring = tmp_path / "ring"
    bench.mkdir()
    ring.mkdir()
    figures = run_bench(bench, monkeypatch)
    damping, frequency = ringing(ring)
    estimate = margin_of_damping(damping)
    print(f"phase margin {figures['phase_margin_deg']:.1f} deg at {figures['unity_mhz']:.1f} MHz; "
          f"ringing: damping {damping:.3f}, {estimate:.1f} deg, {frequency / 1e6:.1f} MHz")
    assert figures["phase_margin_deg"] == pytest.approx(estimate, abs=6)
    assert figures["unity_mhz"] == pytest.approx(frequency / 1e6, rel=0.35)
    assert figures["startup_error_pct"] < 1
