import re
from types import SimpleNamespace

import pytest

import decks
from model import spice
from model.spice import SpiceError


# MIXER LOAD
def test_mixer_load_puts_two_switches_and_the_wire_on_each_pin():
    lines = spice.mixer_load()
    assert len(lines) == 12
    for pin in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        switches = [line.split() for line in lines if line.startswith("x") and line.split()[2] == pin]
        assert len(switches) == 2
        for name, drain, gate, source, bulk, model, *sizes in switches:
            assert (drain, source, bulk, model) == ("mixer", "mixer", "0", "sg13_lv_nmos")
            assert sizes == ["w=20u", "l=0.13u", "ng=10"]
        wires = [line.split() for line in lines if line.startswith("c") and line.split()[1] == pin]
        assert [wire[2:] for wire in wires] == [["0", "10f"]]


def test_mixer_load_takes_its_pins_and_node():
    lines = spice.mixer_load(["pin_p"], mixer_node="vmix")
    assert lines == ["xsw_pin_p_a vmix pin_p vmix 0 sg13_lv_nmos w=20u l=0.13u ng=10",
                     "xsw_pin_p_b vmix pin_p vmix 0 sg13_lv_nmos w=20u l=0.13u ng=10",
                     "c_w_pin_p pin_p 0 10f"]


# LOG ERRORS
@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"q_p\"",
    "simulation(s) aborted",
    "Error: unknown subckt: xqdiv ck_p ck_n qdiv",
    "Error: library file /tmp/iq_cosim.vvp couldn't be loaded!",
    "Undefined parameter [bit7]",
])
def test_an_error_line_is_found(line):
    assert spice.ERROR.search(line)


@pytest.mark.parametrize("line", ["Warning: vbic: vce_max exceeded", "No. of Data Rows : 2000", "error_count = 0",
                                  "Total elapsed time (seconds) = 25.604"])
def test_a_plain_line_is_no_error(line):
    assert not spice.ERROR.search(line)


# RUNS
needs_ngspice = pytest.mark.usefixtures("ngspice")


@needs_ngspice
def test_run_returns_the_log_and_cpu(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n"
    log, cpu = spice.run(SimpleNamespace(folder=tmp_path), "divider", deck)
    assert float(re.search(r"v\(b\) = (\S+)", log)[1]) == pytest.approx(0.75)
    assert cpu >= 0
    assert (tmp_path / "divider.log").read_text() == log


@needs_ngspice
def test_run_refuses_a_failed_deck(tmp_path):
    deck = "broken\nv1 a 0 1\nx1 a b nosuchcell\n.op\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(SimpleNamespace(folder=tmp_path), "broken", deck)


# SETTING UNDER SIGNOFF
def signoff_environment(monkeypatch, tmp_path, seed):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(".subckt qdiv a b\n.ends\n")
    for name, value in {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice", "DIR": tmp_path,
                        "CORNER": "typ", "VDD": "1.2", "VDDA": "2.5", "SEED": seed}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_a_corner_run_has_no_sample(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "")
    assert spice.Setting().sample is None


def test_a_mismatch_run_knows_its_sample(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "7")
    setting = spice.Setting()
    assert setting.sample == 7
    assert (setting.vdd, setting.vdda, setting.corner) == (1.2, 2.5, "typ")


def test_setting_needs_the_signoff_environment(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SpiceError):
        spice.Setting()


# TESTS THAT NEED THE SIMULATOR
def test_a_missing_simulator_or_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice"):
        decks.require_kit()
    monkeypatch.undo()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="kit"):
        decks.require_kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(pytest.fail.Exception, match="unset"):
        decks.require_kit()


def test_a_deck_without_a_control_section_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("title\n.end\n")
    with pytest.raises(ValueError):
        decks.control_section(broken)
