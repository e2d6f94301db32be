"""Tests of the sizing tool's ngspice runner and parser. A stand-in `ngspice` script (written to a
temporary folder) plays each failure; no real simulation runs here."""
import stat

import pytest

from sizing.ngspice import NgspiceError, build_deck, model_lib_line, parse_figures, run_deck

# Typed in from the shape of an ngspice-45 batch log (meas echoes, then a print).
GOOD_LOG = """
Note: No compatibility mode selected!

Circuit: * sizing mirror test circuit

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 361
sz_i_lo             =  1.911789e-05
sz_i_hi             =  1.954768e-05
sz_iout_a           =  1.938493e-05
sz_vomin_v          =  2.525318e-01
sz_ro_ohm = 2.326718e+05
sz_vomin_v = 2.525318e-01
sz_iout_a = 1.938493e-05
Note: Simulation executed from .control section
"""
NAMES = ("sz_ro_ohm", "sz_vomin_v", "sz_iout_a")


def test_good_output_parses():
    fig = parse_figures(GOOD_LOG, NAMES)
    assert fig == {"sz_ro_ohm": 2.326718e5, "sz_vomin_v": 0.2525318, "sz_iout_a": 1.938493e-5}


def test_name_must_match_whole_token():
    # "sz_ro_ohm_x" is not "sz_ro_ohm": the requested name is absent.
    with pytest.raises(NgspiceError, match="missing"):
        parse_figures("sz_ro_ohm_x = 1.0\n", ("sz_ro_ohm",))


@pytest.mark.parametrize("bad", ["sz_ro_ohm = abc", "sz_ro_ohm = nan", "sz_ro_ohm = -inf",
                                 "sz_ro_ohm =", "sz_ro_ohm 2.3e5", "sz_ro_ohm = 1e999",
                                 "sz_ro_ohm = 2.3e5V"])
def test_garbled_value_raises(bad):
    text = GOOD_LOG.replace("sz_ro_ohm = 2.326718e+05", bad)
    with pytest.raises(NgspiceError):
        parse_figures(text, NAMES)


def test_missing_name_raises():
    text = GOOD_LOG.replace("sz_ro_ohm = 2.326718e+05\n", "")
    with pytest.raises(NgspiceError, match="sz_ro_ohm"):
        parse_figures(text, NAMES)


@pytest.mark.parametrize("empty", ["", "   \n\n"])
def test_empty_output_raises(empty):
    with pytest.raises(NgspiceError, match="empty"):
        parse_figures(empty, NAMES)


@pytest.mark.parametrize("err", [
    "Error: unknown subckt: xm1 a a 0 0 nosuchmodel w=1 l=1",
    " meas dc sz_vomin_v when ratio=0.95 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "run simulation(s) aborted",
    "Warning from checkvalid: vector sz_x is not available or has zero length.",
])
def test_simulation_error_line_raises(err):
    with pytest.raises(NgspiceError, match="error"):
        parse_figures(GOOD_LOG + err + "\n", NAMES)


def test_same_name_two_values_raises():
    text = GOOD_LOG + "sz_ro_ohm = 1.0e+05\n"
    with pytest.raises(NgspiceError, match="twice"):
        parse_figures(text, NAMES)


# ---- the runner, with a stand-in ngspice ---------------------------------------------------

def _fake_ngspice(tmp_path, body):
    exe = tmp_path / "fake_ngspice"
    exe.write_text("#!/bin/sh\n"
                   "# stand-in for ngspice in the sizing tests; args: -b -o deck.log deck.sp\n"
                   + body)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return str(exe)


DECK = "* test\n.control\nset num_threads=1\nprint 1\n.endc\n.end\n"


def test_runner_returns_figures(tmp_path):
    log = GOOD_LOG.replace("\n", "\\n")
    exe = _fake_ngspice(tmp_path, f'test -f deck.sp || exit 9\nprintf "{log}" > "$3"\n')
    assert run_deck(DECK, NAMES, ngspice=exe)["sz_ro_ohm"] == 2.326718e5


def test_runner_nonzero_exit_raises(tmp_path):
    exe = _fake_ngspice(tmp_path, 'echo "sz_ro_ohm = 1" > "$3"\nexit 1\n')
    with pytest.raises(NgspiceError, match="status 1"):
        run_deck(DECK, ("sz_ro_ohm",), ngspice=exe)


def test_runner_missing_output_file_raises(tmp_path):
    exe = _fake_ngspice(tmp_path, "exit 0\n")
    with pytest.raises(NgspiceError, match="no output file"):
        run_deck(DECK, ("sz_ro_ohm",), ngspice=exe)


def test_runner_empty_output_file_raises(tmp_path):
    exe = _fake_ngspice(tmp_path, ': > "$3"\n')
    with pytest.raises(NgspiceError, match="empty"):
        run_deck(DECK, ("sz_ro_ohm",), ngspice=exe)


def test_runner_error_on_stderr_raises(tmp_path):
    exe = _fake_ngspice(tmp_path, 'echo "sz_ro_ohm = 1" > "$3"\necho "Error: no such vector" >&2\n')
    with pytest.raises(NgspiceError, match="error"):
        run_deck(DECK, ("sz_ro_ohm",), ngspice=exe)


def test_runner_missing_executable_raises(tmp_path):
    with pytest.raises(NgspiceError, match="not found"):
        run_deck(DECK, ("x",), ngspice=str(tmp_path / "no_such_ngspice"))


def test_runner_requires_one_thread():
    with pytest.raises(ValueError, match="num_threads"):
        run_deck("* no control\n.end\n", ("x",))


def test_runner_keeps_files_on_request(tmp_path):
    exe = _fake_ngspice(tmp_path, 'echo "x = 2" > "$3"\n')
    keep = tmp_path / "keep"
    assert run_deck(DECK, ("x",), ngspice=exe, keep_dir=keep) == {"x": 2.0}
    assert (keep / "deck.sp").read_text() == DECK and (keep / "out.log").is_file()


# ---- deck building ---------------------------------------------------------------------------

def test_build_deck_has_models_corner_and_one_thread(tmp_path):
    lib = tmp_path / "sky130A" / "libs.tech" / "combined"
    lib.mkdir(parents=True)
    (lib / "sky130.lib.spice").write_text("* stand-in\n")
    deck = build_deck("t", "R1 a 0 1k", "op\nprint v(a)", "ss", -40, pdk_root=str(tmp_path))
    lines = deck.splitlines()
    assert lines[1] == f".lib {lib / 'sky130.lib.spice'} ss"
    assert ".temp -40" in lines
    assert lines.index("set num_threads=1") == lines.index(".control") + 1
    assert lines[-1] == ".end"


def test_model_lib_line_rejects_bad_corner_and_missing_kit(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        model_lib_line("typical", pdk_root=str(tmp_path))
    with pytest.raises(NgspiceError, match="not found"):
        model_lib_line("tt", pdk_root=str(tmp_path))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        model_lib_line("tt")
