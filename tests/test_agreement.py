import math

import numpy as np
import pytest

from model import agreement, blocks

PERIOD = 1 / 256e3
VDD = 1.2
READY_CLOCK = 32


# DECK
@pytest.fixture
def project(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    (kit / "cells").mkdir(parents=True)
    (kit / "cells" / "stdcell.spice").write_text(".subckt inv y a vdd vss\n.ends inv\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    root = tmp_path / "project"
    for folder in ("benches", "design", "build/rtl"):
        (root / folder).mkdir(parents=True)
    (root / "build" / "rtl" / "sequencer_cosim.vvp").write_text("vvp\n")
    (root / "design" / "top.spice").write_text(
        ".subckt ota a b\nm1 a b 0 0 nmos\n.ends ota\n.subckt top a b\nxota a b ota\n.ends top\n")
    (root / "benches" / "harness.spice").write_text(
        "* harness\n.include $PDK_ROOT/cells/stdcell.spice\n.include ../design/top.spice\n"
        ".lib models.lib mos_tt\n.temp 99\nxdut in out top\n")
    (root / "benches" / "dc.sp").write_text(
        "dc: a deck\n.include harness.spice\n.param vin=0\n"
        ".model seq d_cosim sim_args=[\"$ROOT/build/rtl/sequencer_cosim.vvp\"]\n"
        ".control\ntran 1n 1u\n.endc\n.end\n")
    monkeypatch.setattr(agreement, "ROOT", root)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib corner.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param vin=0.25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt OTA a b\n.ends OTA\n.subckt inv y a vdd vss\n.ends inv\n")
    run = tmp_path / "run"
    run.mkdir()
    return root, header, netlist, run


def test_deck_is_the_dc_deck_with_signoffs_header_and_cells(project):
    root, header, netlist, run = project
    lines = agreement.dc_deck(header, netlist, run, root / "benches" / "dc.sp").splitlines()
    assert lines[0] == "agreement, transistors: dc: a deck"
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert not any("stdcell" in line or line.startswith((".lib", ".temp")) for line in lines)
    assert ".subckt top a b" in lines and not any(line.startswith(".subckt ota") for line in lines)
    assert lines.index("xdut in out top") < lines.index(".param vin=0") < lines.index(".control")

    # the corner's parameters come after the deck's own
    assert lines[-3:] == [".param vdd=1.2", ".param vin=0.25", ".end"]
    assert lines.count(".end") == 1


def test_build_product_is_linked_into_the_run_folder(project):
    root, header, netlist, run = project
    deck = agreement.dc_deck(header, netlist, run, root / "benches" / "dc.sp")
    assert 'sim_args=["./sequencer_cosim.vvp"]' in deck and "$ROOT" not in deck
    link = run / "sequencer_cosim.vvp"
    assert link.is_symlink() and link.resolve() == (root / "build" / "rtl" / "sequencer_cosim.vvp").resolve()


def test_missing_build_product_fails(project):
    root, header, netlist, run = project
    (root / "build" / "rtl" / "sequencer_cosim.vvp").unlink()
    with pytest.raises(agreement.AgreementError, match="not built"):
        agreement.dc_deck(header, netlist, run, root / "benches" / "dc.sp")


def test_missing_include_or_deck_fails(project):
    root, header, netlist, run = project
    (root / "design" / "top.spice").unlink()
    with pytest.raises(agreement.AgreementError, match="top.spice not found"):
        agreement.dc_deck(header, netlist, run, root / "benches" / "dc.sp")
    with pytest.raises(agreement.AgreementError, match="no such deck"):
        agreement.dc_deck(header, netlist, run, root / "benches" / "missing.sp")


def test_subcircuit_without_its_end_fails(project):
    root, header, netlist, run = project
    (root / "design" / "top.spice").write_text(".subckt ota a b\nm1 a b 0 0 nmos\n")
    with pytest.raises(agreement.AgreementError, match="no .ends"):
        agreement.dc_deck(header, netlist, run, root / "benches" / "dc.sp")


def test_deck_without_the_kit_fails(project, monkeypatch):
    root, header, netlist, run = project
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(agreement.AgreementError, match="PDK_ROOT"):
        agreement.dc_deck(header, netlist, run, root / "benches" / "dc.sp")


# LOG
CLEAN = "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 2794\nwell_forward_v = 0.05\n"


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    agreement.check_log(log, 0)


@pytest.mark.parametrize("text, message", [
    ("doAnalyses: TRAN:  Timestep too small; time = 8.59497e-05, timestep = 1.25e-19: trouble with x\n"
     "tran simulation(s) aborted\n", "timestep too small' at 8.59497e-05 s"),
    ("Error: unknown subckt: xdut top\n", "unknown subckt"),
    ("tran simulation(s) aborted\n", "aborted"),
    ("Error: no such vector v(ready)\n", "no such vector"),
])
def test_failed_run_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(CLEAN + text)
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.check_log(log, 0)


def test_nonzero_exit_or_missing_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    with pytest.raises(agreement.AgreementError, match="exit code 1"):
        agreement.check_log(log, 1)
    with pytest.raises(agreement.AgreementError, match="no log"):
        agreement.check_log(tmp_path / "missing.log", 0)


# TRANSISTOR DENSITY
def write_run(folder, counted, clocks=300, points=16):
    """bit.txt and decide.txt of a run whose bits are 0 except the window that the dc bench counts.

    ready rises 5 ns after the edge of clock READY_CLOCK, and the window starts two clocks later.
    """
    times = np.arange(clocks * points + 1) * PERIOD / points
    index = np.minimum((times / PERIOD).astype(int), clocks - 1)
    decided = np.zeros(clocks, dtype=int)
    first = READY_CLOCK + 2
    decided[first:first + len(counted)] = counted[:clocks - first]
    bit = decided[index] * VDD
    ready = np.where(times >= READY_CLOCK * PERIOD + 5e-9, VDD, 0.0)
    np.savetxt(folder / "bit.txt", np.column_stack([times, bit, times, ready]))

    # OTA2 and the latch take each decision's level a quarter period ahead of p1's rise
    phase = (times / PERIOD) % 1
    p1 = np.where(phase < 0.5, VDD, 0.0)
    early = decided[np.minimum((times / PERIOD + 0.25).astype(int), clocks - 1)]
    o2p, o2n = 0.6 + 0.05 * (2 * early - 1), 0.6 - 0.05 * (2 * early - 1)
    outp, outn = VDD * early, VDD * (1 - early)
    columns = np.column_stack([times, p1, o2p, o2n, outp, outn, bit, ready])
    header = "time v(xdut.p1) v(xdut.o2p) v(xdut.o2n) v(xdut.xcmp.outp) v(xdut.xcmp.outn) v(xdut.q) v(ready)"
    np.savetxt(folder / "decide.txt", columns, header=header, comments="")


def test_density_counts_the_dc_benches_window(tmp_path):
    write_run(tmp_path, [1, 1, 1, 0] * 64)
    density, judged = agreement.transistor_density(tmp_path, VDD)
    assert density == 0.75
    assert judged["decision_errors"] == 0


def test_density_of_a_lower_pattern(tmp_path):
    write_run(tmp_path, [1, 0, 0, 0] * 64)
    density, _ = agreement.transistor_density(tmp_path, VDD)
    assert density == 0.25


def test_truncated_run_fails(tmp_path):
    write_run(tmp_path, [1, 1, 1, 0] * 64, clocks=200)
    with pytest.raises(agreement.bitstream.BitstreamError, match="truncated"):
        agreement.transistor_density(tmp_path, VDD)


def test_garbled_or_missing_waveform_fails(tmp_path):
    write_run(tmp_path, [1, 1, 1, 0] * 64)
    text = (tmp_path / "bit.txt").read_text().splitlines()
    text[100] = "0.0 nan-ish 0.0 0.0"
    (tmp_path / "bit.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(agreement.bitstream.BitstreamError, match="not a row of numbers"):
        agreement.transistor_density(tmp_path, VDD)
    (tmp_path / "bit.txt").unlink()
    with pytest.raises(agreement.bitstream.BitstreamError, match="no such"):
        agreement.transistor_density(tmp_path, VDD)


# DELTA
@pytest.mark.parametrize("model, transistors", [(0.75, 0.7421875), (0.7421875, 0.75)])
def test_delta_is_absolute_and_in_percent(model, transistors):
    assert agreement.density_delta_pct(model, transistors) == pytest.approx(0.78125)


@pytest.mark.parametrize("model, transistors", [(math.nan, 0.5), (0.5, 1.5), (-0.1, 0.5), (None, 0.5)])
def test_unreadable_density_fails(model, transistors):
    with pytest.raises(agreement.AgreementError, match="ones density"):
        agreement.density_delta_pct(model, transistors)


# COMMAND BENCH
@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name.lower()).write_text("* file\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VIN", "0.25")
    monkeypatch.setattr(agreement.blocks, "simulate", lambda header, netlist, folder: {})
    monkeypatch.setattr(agreement.bench, "parameters_from", lambda raw, temperature: ({"seed": 1}, {}))
    monkeypatch.setattr(agreement.realnumber, "ones_density", lambda *arguments, **options: 0.75)
    monkeypatch.setattr(agreement, "run_transistors",
                        lambda header, netlist, folder, vdd: (0.7421875, {"decision_errors": 0}))
    return tmp_path


def test_bench_prints_both_densities_and_their_difference(signoff_run, capsys):
    assert agreement.main() == 0
    printed = capsys.readouterr().out
    assert "model_density = 0.750000" in printed
    assert "transistor_density = 0.742188" in printed
    assert "density_delta_pct = 0.7812" in printed


def test_bench_outside_signoff_fails(signoff_run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VIN")
    assert agreement.main() == 1
    assert "SIGNOFF_VIN not set" in capsys.readouterr().err


def test_stopped_transistor_run_fails_the_bench(signoff_run, monkeypatch, capsys):
    def stopped(header, netlist, folder, vdd):
        raise agreement.AgreementError("the transient stopped with 'timestep too small' at 4.41e-04 s")
    monkeypatch.setattr(agreement, "run_transistors", stopped)
    assert agreement.main() == 1
    captured = capsys.readouterr()
    assert "timestep too small" in captured.err and "density_delta_pct" not in captured.out


def test_failed_block_simulation_fails_the_bench(signoff_run, monkeypatch, capsys):
    def failed(header, netlist, folder):
        raise blocks.BlockError("ngspice failed: exit code 1")
    monkeypatch.setattr(agreement.blocks, "simulate", failed)
    assert agreement.main() == 1
    assert "density_delta_pct" not in capsys.readouterr().out


def test_unreadable_model_density_fails_the_bench(signoff_run, monkeypatch, capsys):
    monkeypatch.setattr(agreement.realnumber, "ones_density", lambda *arguments, **options: math.nan)
    assert agreement.main() == 1
    assert "density_delta_pct" not in capsys.readouterr().out
