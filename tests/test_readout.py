import cmath
import re
import shutil

import pytest

from autra import measure, readout

from conftest import CASES, ROOT, kit_spiceinit, run_ngspice

SCHEMATIC = ROOT / "cells" / "folder.spice"
CELLS = ["resistor_string", "source_pair", "rgc_source", "rgc_source_dummy", "folder"]


def instances(text):
    """{instance: (drain, gate, source)} of the MOS lines of the cut copy."""
    _, body = readout.loop.subcircuit(text, readout.COPY)
    return {words[0]: tuple(words[1:4]) for words in map(str.split, body)
            if len(words) > 5 and words[5].lower() in readout.loop.MODELS}


# the cut copy

def test_schematic_cut_at_the_booster_gates_and_the_servo():
    text = readout.cut_copy(SCHEMATIC.read_text())
    first = text.splitlines()[0].split()
    assert first[:2] == [".subckt", "folder_readout"]
    assert first[-8:] == readout.EXTRA_PORTS
    devices = instances(text)
    assert devices["XMBOP"] == ("GP", "SPB", "VDD")
    assert devices["XMBON"] == ("GN", "SNB", "VDD")
    assert devices["XMSV"] == ("SHIFT", "SERVOB", "VDD")
    assert devices["XMSB"] == ("SERVO", "RSB", "ST")
    assert devices["XMSSP"] == ("SP", "SHIFT", "VSS")
    # nothing else is on the far side of a cut
    far = {"SPB", "SNB", "SERVOB", "RSB"}
    assert sum(bool(far & set(terminals)) for terminals in devices.values()) == 4


def test_extracted_fingers_are_all_cut():
    lines = [".subckt folder VDD VSS VIN VREFP VREFN IBIAS OUTP OUTN T1 T2 T3"]
    for number, (name, (model, gate, others)) in enumerate(readout.DEVICES.items()):
        first, second = sorted(net.lower() if net not in ("VDD", "VSS") else net for net in others)
        bulk = "VSS" if model.endswith("nmos") else "VDD"
        lines.append(f"X{2 * number} {first} {gate.lower()} {second} {bulk} {model} w=1u l=1u")
        lines.append(f"X{2 * number + 1} {second} {gate.lower()} {first} {bulk} {model}")
        lines.append("+ w=1u l=1u")
    lines += ["Cw0 sp fp 1.1e-15", ".ends folder"]
    devices = instances(readout.cut_copy("\n".join(lines) + "\n"))
    assert devices["XMBOP"][1] == "SPB" and devices["XMBOP_2"][1] == "SPB"
    assert devices["XMSV"][1] == "SERVOB" and devices["XMSV_2"][1] == "SERVOB"
    assert devices["XMSSN"][1] == "shift" and devices["XMSSN_2"][1] == "shift"


def test_missing_booster_refused():
    text = re.sub(r"(?m)^XMBON .*\n", "", SCHEMATIC.read_text())
    with pytest.raises(readout.ReadoutError, match="no instance of MBON found"):
        readout.cut_copy(text)


def test_missing_subcircuit_refused():
    with pytest.raises(readout.ReadoutError, match="no subcircuit folder"):
        readout.cut_copy(SCHEMATIC.read_text().replace(".subckt folder", ".subckt nokit_folder"))


def test_port_clash_refused():
    text = SCHEMATIC.read_text().replace("OUTP OUTN T1 T2 T3\n", "OUTP OUTN T1 T2 T3 SERVO\n", 1)
    with pytest.raises(readout.ReadoutError, match="already has a port"):
        readout.cut_copy(text)


def test_command_refuses_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert readout.main([str(ROOT / "benches" / "readout.sp")]) == 1
    assert "SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER not set" in capsys.readouterr().err


# the bench on the schematic at typical, once for every test below

TYPICAL = ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n"


def netlist(folder):
    path = folder / "netlist.spice"
    path.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    (folder / "header.spice").write_text(TYPICAL + (ROOT / "benches" / "references.spice").read_text())
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("readout")
    kit_spiceinit(folder)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        output = readout.loop.run(ROOT / "benches" / "readout.sp", folder, netlist(folder), folder / "header.spice",
                                  copy=readout.cut_copy, data=readout.DATA)
    return folder, output


def test_bench_figures_at_typical(bench):
    folder, output = bench
    figures = readout.figures(output, folder)
    assert figures["booster_phase_margin_deg"] > 45
    assert figures["servo_phase_margin_deg"] > 45
    assert figures["booster_gain_db"] > 0 and figures["servo_gain_db"] > 20
    assert figures["shift_ua"] > 0.2
    # an offset on the FP side moves the two crossings in opposite directions, because FP carries opposite pairs' drains
    assert figures["crossing_per_offset_t1"] * figures["crossing_per_offset_t3"] < 0


def test_regulation_current_within_its_row_at_typical(bench):
    folder, output = bench
    assert 30 < readout.figures(output, folder)["readout_ua"] < 60


def copy_of(folder, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    return copy


@pytest.mark.parametrize("damage, message", [
    (lambda folder, output: (folder / "readout.dat").unlink() or output, "no such file"),
    (lambda folder, output: output.replace("shift_n_ua", "shift_x_ua"), "printed shift_n_ua 0 times"),
    (lambda folder, output: re.sub(r"(?m)^(shift_p_ua\s*=\s*)\S+", r"\1nan", output, count=1), "shift_p_ua"),
])
def test_damaged_run_refused(bench, tmp_path, damage, message):
    folder, output = bench
    copy = copy_of(folder, tmp_path)
    with pytest.raises((readout.ReadoutError, measure.MeasureError), match=message):
        readout.figures(damage(copy, output), copy)


HEADERS = {"readout.dat": "frequency", "offset.dat": "v-sweep"}


@pytest.mark.parametrize("name, edit, message", [
    ("readout.dat", lambda runs: runs[:-1], "holds 11 runs, expected 12"),
    ("offset.dat", lambda sweeps: [sweeps[0], sweeps[0], sweeps[2]], "the offset step moved FP - FN by 0 mV"),
    ("offset.dat", lambda sweeps: [sweeps[0], sweeps[1], sweeps[0]], "the servo's offset moved the folding nodes by 0 mV"),
    ("offset.dat", lambda sweeps: sweeps[:2], "holds 2 sweeps, expected 3"),
])
def test_edited_data_refused(bench, tmp_path, name, edit, message):
    folder, output = bench
    copy = copy_of(folder, tmp_path)
    text = (copy / name).read_text()
    starts = [match.start() for match in re.finditer(rf"(?m)^\s*{HEADERS[name]}", text)]
    blocks = [text[first:last] for first, last in zip(starts, starts[1:] + [len(text)])]
    (copy / name).write_text("".join(edit(blocks)))
    with pytest.raises(readout.ReadoutError, match=message):
        readout.figures(output, copy)


# second method: Blackman's impedance ratio at FP and FN and at SERVO against the probe's double injection

# A loop is opened for AC by a large inductor and capacitor, which keep its DC operating point. The boosters are
# opened at their gates, whose small load moves with them. The servo is opened at the drain of MSV rather than
# at its gate, so that the gate's load stays on SERVO, the node whose impedance is taken.
CLOSED = ["VLP SP SPB 0", "VLN SN SNB 0", "VLS SERVO SERVOB 0", "VOS RSB RS 0"]
LINKS = {
    "closed": CLOSED,
    "boosters_open": ["LLP SP SPB 1e9", "CBP SPB 0 1", "LLN SN SNB 1e9", "CBN SNB 0 1", "VLS SERVO SERVOB 0", "VOS RSB RS 0"],
    "servo_open": CLOSED,
}
OPEN_DRAIN = ["LLD SHIFT SHIFTB 1e9", "CBD SHIFTB 0 1"]


def impedances(folder, links):
    """(frequencies, impedance) of FP under a differential current and of SERVO, with the links given."""
    folder.mkdir()
    path = netlist(folder)
    text = path.read_text()
    ports, _ = readout.loop.subcircuit(text, readout.CELL)
    copy = readout.cut_copy(text).replace(
        f".subckt {readout.COPY} {' '.join(ports + readout.EXTRA_PORTS)}",
        f".subckt {readout.COPY} {' '.join(ports + readout.EXTRA_PORTS)} FP FN", 1)
    if links == "servo_open":
        copy = copy.replace("XMSV SHIFT SERVOB", "XMSV SHIFTB SERVOB", 1)
        copy = copy.replace(f".ends {readout.COPY}", "\n".join(OPEN_DRAIN + [f".ends {readout.COPY}"]))
        assert "XMSV SHIFTB" in copy
    (folder / "cells.spice").write_text(text + copy)
    (folder / "links.spice").write_text("\n".join(LINKS[links]) + "\n")
    shutil.copy(CASES / "readout" / "blackman.sp", folder)
    run_ngspice(folder, "blackman.sp")
    runs = measure.read_wrdata(folder / "blackman.dat")
    assert len(runs) == 2
    result = []
    for (names, rows), node in zip(runs, ("v(fp)", "v(servo)")):
        column = names.index(node)
        result.append(([row[0] for row in rows], [complex(row[column], row[column + 1]) for row in rows]))
    return result


def test_loop_gains_against_blackman(bench, tmp_path):
    folder, _ = bench
    probed = readout.loops(folder)
    closed = impedances(tmp_path / "closed", "closed")
    boosters_open = impedances(tmp_path / "boosters_open", "boosters_open")
    servo_open = impedances(tmp_path / "servo_open", "servo_open")

    for name, index, opened in (("booster_differential", 0, boosters_open), ("servo", 1, servo_open)):
        frequencies, shut = closed[index]
        gains = [open_z / closed_z - 1 for open_z, closed_z in zip(opened[index][1], shut)]
        estimate = measure.phase_margin(frequencies, gains)
        found = probed[name][0]
        print(f"{name}: {found['phase_margin_deg']:.1f} deg at {found['unity_mhz']:.4g} MHz by injection, "
              f"{estimate['phase_margin_deg']:.1f} deg at {estimate['unity_mhz']:.4g} MHz by impedance; "
              f"gain {found['loop_gain_db']:.2f} against {estimate['loop_gain_db']:.2f} dB, "
              f"phase at the start {cmath.phase(gains[0]):.3f} rad")
        assert found["phase_margin_deg"] == pytest.approx(estimate["phase_margin_deg"], abs=3)
        assert found["unity_mhz"] == pytest.approx(estimate["unity_mhz"], rel=0.1)
        assert found["loop_gain_db"] == pytest.approx(estimate["loop_gain_db"], abs=1)


# second method for the offset figures: other disturbances of the same nodes, in the plain netlist

def sweep_of(folder, netlist_text):
    """(crossing, FP - FN, mean of FP and FN) near T1 and T3 in the first dc sweep of the bench on `netlist_text`."""
    kit_spiceinit(folder)
    (folder / "header.spice").write_text(TYPICAL + (ROOT / "benches" / "references.spice").read_text())
    path = folder / "netlist.spice"
    path.write_text(netlist_text)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        readout.loop.run(ROOT / "benches" / "readout.sp", folder, path, folder / "header.spice",
                         copy=readout.cut_copy, data=readout.DATA)
    first = measure.read_wrdata(folder / "offset.dat")[0]
    return [readout._crossing(*first, at) for at in (0.735, 1.005)]


@pytest.mark.parametrize("instance, scale, figure, index", [
    # 2 % more shift resistance on the FP side lifts FP alone
    ("XRSP", 1.02, "crossing_per_offset", 1),
    # 1 % more replica resistance lowers RS, and the servo lowers both folding nodes with it
    ("XRREP", 1.01, "crossing_per_level", 2),
])
def test_offset_figures_against_other_disturbances(bench, tmp_path, instance, scale, figure, index):
    folder, output = bench
    figures = readout.figures(output, folder)
    text = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    found = re.findall(rf"^({instance} .* rppd .*\bl=)([\d.]+)u(.*)$", text, re.MULTILINE)
    assert len(found) == 1, f"no single rppd {instance} in the folder"
    head, length, tail = found[0]
    line = f"{head}{length}u{tail}"
    change = f"{head}{float(length) * scale:.6g}u{tail}"
    (tmp_path / "base").mkdir()
    (tmp_path / "changed").mkdir()
    base = sweep_of(tmp_path / "base", text)
    changed = sweep_of(tmp_path / "changed", text.replace(line, change))
    for tap, before, after in zip(("t1", "t3"), base, changed):
        moved = after[index] - before[index]
        assert abs(moved) > 0.2e-3, f"the change moved the folding nodes by only {moved * 1e3:.3f} mV"
        ratio = (after[0] - before[0]) / moved
        print(f"{figure}_{tap}: {figures[f'{figure}_{tap}']:.3e} by the bench, {ratio:.3e} by the change "
              f"({moved * 1e3:.3f} mV)")
        assert figures[f"{figure}_{tap}"] == pytest.approx(ratio, rel=0.1, abs=2e-6)
