# ======================================================================
# test_runner.py   batch ngspice runner, parser and deck composition
# ======================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lerassist.spice import runner
from lerassist.spice.runner import (FigureError, Run, SpiceError, compose, parse_figures, run_batch, run_one,
                                    spiceinit_path)

needs_ngspice = pytest.mark.needs_ngspice


def write_deck(folder, name, body):
    path = Path(folder) / name
    path.write_text(body)
    return path


NMOS_DECK = """* nmos drain current
.lib cornerMOSlv.lib mos_tt
x1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
vd d 0 {vdd}
vg g 0 {vdd}
.op
.control
run
let id_ua = -i(vd) * 1e6
print id_ua
.endc
.end
"""


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

GOOD_LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  8.00000e-03 Reference value :  3.00000e-02
No. of Data Rows : 601
tdelay              =  1.000000e-09 targ=  2.000000e-09 trig=  1.000000e-09
vpeak               = -1.250000e-01 at=  3.100000e-09
snm_mv = 234.813
id_ua = 4.005261e+02
"""


def test_parser_reads_every_figure_line():
    figures = parse_figures(GOOD_LOG, expect=("snm_mv",))
    assert figures == {"tdelay": 1e-9, "vpeak": -0.125, "snm_mv": 234.813, "id_ua": 400.5261}


@pytest.mark.parametrize("first, last", [(0.61, 0.62), (0.62, 0.61)])
def test_parser_keeps_the_last_of_a_repeated_name(first, last):
    assert parse_figures(f"trip_v = {first}\ntrip_v = {last}\n")["trip_v"] == last


@pytest.mark.parametrize("line", ["snm_mv = 23.4.5", "snm_mv = 12abc", "snm_mv = -", "snm_mv = nan",
                                  "snm_mv = inf", "snm_mv = failed"])
def test_parser_refuses_a_garbled_or_empty_value(line):
    with pytest.raises(FigureError):
        parse_figures(GOOD_LOG + line + "\n")


def test_parser_ignores_words_that_are_not_figures():
    assert "mode" not in parse_figures("mode = transient\nsnm_mv = 1.0\n")


def test_parser_refuses_a_word_under_an_expected_name():
    with pytest.raises(FigureError, match="not a number"):
        parse_figures("snm_mv = pending\n", expect=("snm_mv",))


def test_parser_refuses_a_missing_figure():
    with pytest.raises(FigureError, match="no figure depth_mv"):
        parse_figures(GOOD_LOG, expect=("snm_mv", "depth_mv"))


def test_parser_refuses_a_failed_measure_unless_allowed():
    log = GOOD_LOG + " .meas tran tcross when v(b)=2 rise=1 failed!\n"
    with pytest.raises(FigureError, match="tcross"):
        parse_figures(log)
    assert "tcross" not in parse_figures(log, may_fail=("tcross",))


# ----------------------------------------------------------------------
# Deck composition
# ----------------------------------------------------------------------

CELL = ".subckt inv A Y VDD VSS\nx1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends inv\n"


def test_compose_drops_the_deck_copies_and_sets_the_corner(tmp_path):
    write_deck(tmp_path, "inv.spice", CELL)
    write_deck(tmp_path, "helper.spice", "r9 a 0 1k\n")
    deck = write_deck(tmp_path, "bench.sp", "* bench title\n.lib cornerMOSlv.lib mos_tt\n.include inv.spice\n"
                      ".include helper.spice\n.param vdd=1.2\nvdd VDD 0 {vdd}\n"
                      ".subckt inv A Y VDD VSS\n.ends inv\nxdut a y VDD 0 inv\n.end\n")
    text = compose(Run(deck, CELL, process="ss", vdd=0.9, temp=125, seed=7, cap="bcs"))

    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib cornerCAP.lib cap_bcs_mismatch" in text
    assert ".option seed=7" in text and ".temp 125" in text and ".param vdd=0.9" in text
    # ngspice evaluates the kit's devices on two threads unless told otherwise
    assert ".option num_threads=1" in text
    assert "vdd VDD 0 0.9" in text
    assert "mos_tt" not in text and "inv.spice" not in text and ".param vdd=1.2" not in text
    assert f".include {(tmp_path / 'helper.spice').resolve()}" in text
    assert text.count(".subckt inv") == 1 and text.count(".end\n") == 1 and "bench title" not in text


def test_compose_loads_nominal_models_without_a_seed(tmp_path):
    deck = write_deck(tmp_path, "bench.sp", NMOS_DECK)
    text = compose(Run(deck))
    assert ".lib cornerMOSlv.lib mos_tt\n" in text and ".lib cornerCAP.lib cap_typ\n" in text
    assert "mismatch" not in text


@pytest.mark.parametrize("line, kept", [
    (".param vdd=1.2",                      None),
    (".param vdd=1.2 $ default",            None),
    (".PARAM VDD = 1.2 ; default",          None),
    (".param vdd={1.2}",                    None),
    (".param vdd='1.2'",                    None),
    (".param a=1 vdd=1.2 b=2",              ".param a=1 b=2"),
    (".param a=1, vdd=1.2",                 ".param a=1"),
    (".param a=1\n+ vdd=1.2",               ".param a=1"),
    (".param vdd_low=0.8",                  ".param vdd_low=0.8"),
    (".param half={vdd/2}",                 ".param half={vdd/2}"),
])
def test_compose_drops_every_supply_default(tmp_path, line, kept):
    deck = write_deck(tmp_path, "bench.sp", f"* bench\n{line}\nv1 a 0 {{vdd}}\nr1 a 0 1k\n.op\n.end\n")
    body = compose(Run(deck, vdd=0.9)).split(".param vdd=0.9\n", 1)[1]
    assert not re.search(r"(?<![\w.])vdd\s*=\s*[{'\d]", body, re.I)
    if kept is None:
        assert ".param" not in body.split(".csparam")[0]
    else:
        assert re.sub(r"\s+", " ", kept) in re.sub(r"[ \t]+", " ", body)


def test_compose_refuses_a_deck_that_alters_the_supply(tmp_path):
    deck = write_deck(tmp_path, "bench.sp", "* bench\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\n"
                      "alterparam vdd = 1.2\nreset\nrun\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="changes the supply"):
        compose(Run(deck, vdd=0.9))


@pytest.mark.parametrize("change", [{"process": "xx"}, {"cap": "low"}, {"seed": 0}, {"vdd": -1.0}])
def test_run_refuses_a_bad_condition(tmp_path, change):
    with pytest.raises(ValueError):
        Run(tmp_path / "bench.sp", **change)


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

@needs_ngspice
def test_run_sets_the_kit_and_its_start_up_file(tmp_path, monkeypatch):
    # The models load through the start-up file's search path, which needs PDK; a wrong kit outside proves the runner's.
    monkeypatch.setenv("PDK", "nokit")
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    post = 'test "$PDK" = ihp-sg13g2 && echo "kit_ok = 1"'
    figures = run_one(Run(deck, expect=("id_ua", "kit_ok"), post=post), tmp_path / "runs")

    assert figures["kit_ok"] == 1.0
    assert 100 < figures["id_ua"] < 1000
    assert (figures.folder / ".spiceinit").read_bytes() == spiceinit_path().read_bytes()
    assert (figures.folder / "deck.sp").is_file() and figures.cpu_seconds > 0


@needs_ngspice
def test_an_ngspice_error_raises_with_the_folder(tmp_path):
    deck = write_deck(tmp_path, "bad.sp", "* bad\nx1 d g 0 0 no_such_device w=1u l=0.13u\nvd d 0 1\nvg g 0 1\n.op\n.end\n")
    with pytest.raises(SpiceError, match=r"bad_tt_1.2V_27C: ngspice"):
        run_one(Run(deck), tmp_path / "runs")


@needs_ngspice
def test_an_ignored_line_raises(tmp_path):
    deck = write_deck(tmp_path, "short.sp", "* short\nv1 a 0 1\nr1 a 0\n.op\n.control\nrun\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="not a valid"):
        run_one(Run(deck), tmp_path / "runs")


FAILING_MEASURE = """* failing measure
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 20n
.meas tran tcross when v(b)=2 rise=1
.meas tran tok when v(b)=0.5 rise=1
.end
"""


@needs_ngspice
def test_a_failed_measure_raises(tmp_path):
    deck = write_deck(tmp_path, "meas.sp", FAILING_MEASURE)
    with pytest.raises(SpiceError, match="tcross"):
        run_one(Run(deck, expect=("tok",)), tmp_path / "runs")
    figures = run_one(Run(deck, expect=("tok",), may_fail=("tcross",), label="allowed"), tmp_path / "runs")
    assert "tcross" not in figures and figures["tok"] > 0


@needs_ngspice
def test_a_missing_or_nan_figure_raises(tmp_path):
    deck = write_deck(tmp_path, "nan.sp", "* nan\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\necho \"bad = nan\"\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="bad = nan"):
        run_one(Run(deck), tmp_path / "runs")
    deck = write_deck(tmp_path, "quiet.sp", "* quiet\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(SpiceError, match="no figure gain_db"):
        run_one(Run(deck, expect=("gain_db",)), tmp_path / "runs")


@needs_ngspice
def test_a_deck_with_its_own_temperature_raises(tmp_path):
    deck = write_deck(tmp_path, "warm.sp", "* warm\n.temp 50\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(SpiceError, match="not -40 C"):
        run_one(Run(deck, temp=-40), tmp_path / "runs")


def post_gain(folder):
    return {"post_gain": 2.5, "from_folder": float((folder / "deck.sp").is_file())}


@needs_ngspice
def test_post_hooks_add_their_figures(tmp_path):
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    figures = run_one(Run(deck, post=post_gain, expect=("post_gain",)), tmp_path / "runs")
    assert figures["post_gain"] == 2.5 and figures["from_folder"] == 1.0

    figures = run_one(Run(deck, post='test -f deck.sp && echo "depth_mv = -151.5"', label="command"), tmp_path / "runs")
    assert figures["depth_mv"] == -151.5 and "id_ua" in figures

    with pytest.raises(SpiceError, match="post exited with 3"):
        run_one(Run(deck, post="echo broken; exit 3", label="broken"), tmp_path / "runs")


@needs_ngspice
def test_mismatch_repeats_with_its_seed(tmp_path):
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK.replace("w=1u", "w=0.15u"))
    runs = [Run(deck, seed=seed, label=f"nmos{index}") for index, seed in enumerate((1, 2, 1))]
    nominal = run_one(Run(deck), tmp_path / "runs")["id_ua"]
    first, second, again = (figures["id_ua"] for figures in run_batch(runs, tmp_path / "runs", workers=2))
    assert first == again
    assert first != second and first != nominal


@needs_ngspice
def test_a_batch_keeps_order_and_names_failed_folders(tmp_path):
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    runs = [Run(deck, vdd=vdd) for vdd in (1.2, 0.6, 0.9)]
    currents = [figures["id_ua"] for figures in run_batch(runs, tmp_path / "runs", workers=2, progress=True)]
    assert currents[1] < currents[2] < currents[0]

    bad = write_deck(tmp_path, "bad.sp", "* bad\nx1 d g 0 0 no_such_device\n.op\n.end\n")
    with pytest.raises(SpiceError, match=r"1 of 2 runs failed\n.*bad_tt_1.2V_27C"):
        run_batch([Run(deck), Run(bad)], tmp_path / "runs", workers=2)
    with pytest.raises(ValueError, match="share the folder"):
        run_batch([Run(deck), Run(deck)], tmp_path / "runs")


def post_broken(folder):
    raise RuntimeError("no curve")


@needs_ngspice
def test_a_failing_post_callable_names_the_folder(tmp_path):
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    with pytest.raises(SpiceError, match=r"nmos_tt_1.2V_27C: post raised RuntimeError: no curve"):
        run_one(Run(deck, post=post_broken), tmp_path / "runs")


def test_missing_pdk_root_fails(monkeypatch):
    from lerassist.spice import runner

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(runner.SpiceError, match="PDK_ROOT is not set"):
        runner.spiceinit_path()


# ----------------------------------------------------------------------
# Supply of the run
# ----------------------------------------------------------------------

SUPPLY_DECK = """* supply from the deck's own default
.param vdd=1.2 $ default
v1 a 0 {0.5*vdd}
r1 a 0 1k
.op
.control
run
let half_v = v(a)
print half_v
.endc
.end
"""


@needs_ngspice
def test_the_deck_default_does_not_override_the_corner_supply(tmp_path):
    deck = write_deck(tmp_path, "supply.sp", SUPPLY_DECK)
    figures = run_one(Run(deck, vdd=0.9, expect=("half_v",)), tmp_path / "runs")
    assert figures["half_v"] == pytest.approx(0.45, abs=1e-9)


@needs_ngspice
def test_a_supply_set_in_an_included_file_raises(tmp_path):
    write_deck(tmp_path, "supply.inc", ".param vdd=1.2\n")
    deck = write_deck(tmp_path, "included.sp", SUPPLY_DECK.replace(".param vdd=1.2 $ default", ".include supply.inc"))
    with pytest.raises(SpiceError, match=r"ran at 1.2 V, not 0.9 V"):
        run_one(Run(deck, vdd=0.9), tmp_path / "runs")


@needs_ngspice
def test_a_run_that_does_not_report_its_supply_raises(tmp_path):
    deck = write_deck(tmp_path, "quits.sp", SUPPLY_DECK.replace(".endc", "quit\n.endc"))
    with pytest.raises(SpiceError, match="did not report its supply"):
        run_one(Run(deck, vdd=0.9), tmp_path / "runs")


# ----------------------------------------------------------------------
# Failure paths
# ----------------------------------------------------------------------

def fake_ngspice(folder, script):
    """A folder holding an executable named ngspice that runs the given shell lines."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return folder


def test_a_time_out_raises_and_returns_no_partial_log(tmp_path, monkeypatch):
    # The stand-in prints a figure and a temperature first, so a runner that read the partial log would pass.
    fake = fake_ngspice(tmp_path / "bin", 'echo "Doing analysis at TEMP = 27.0"\necho "id_ua = 400"\nexec sleep 60\n')
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    with pytest.raises(SpiceError, match="ngspice had not finished after 0.01 minutes"):
        run_one(Run(deck, expect=("id_ua",), minutes=0.01), tmp_path / "runs")


@needs_ngspice
def test_a_post_time_out_raises(tmp_path):
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    with pytest.raises(SpiceError, match="post had not finished"):
        run_one(Run(deck, post='echo "late_mv = 1"; exec sleep 60', minutes=0.05), tmp_path / "runs")


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run_one(Run(deck), tmp_path / "runs")


def test_a_missing_start_up_file_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "spiceinit_path", lambda: tmp_path / "kit" / ".spiceinit")
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    with pytest.raises(SpiceError, match="start-up file .* is missing"):
        run_one(Run(deck), tmp_path / "runs")


# ----------------------------------------------------------------------
# Figures against a second simulation and a hand calculation
# ----------------------------------------------------------------------

@needs_ngspice
def test_drain_current_equals_a_direct_ngspice_run(tmp_path):
    deck = write_deck(tmp_path, "nmos.sp", NMOS_DECK)
    figures = run_one(Run(deck, process="ss", vdd=0.9, temp=-40, expect=("id_ua",)), tmp_path / "runs")

    # the same device at the same corner, written out in full and run without the runner
    direct = tmp_path / "direct"
    direct.mkdir()
    shutil.copyfile(spiceinit_path(), direct / ".spiceinit")
    (direct / "nmos.sp").write_text(
        NMOS_DECK.replace(".lib cornerMOSlv.lib mos_tt", ".lib cornerMOSlv.lib mos_ss\n.temp -40")
                 .replace("{vdd}", "0.9"))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "nmos.sp"], cwd=direct, env=environment,
                          capture_output=True, text=True, check=True)
    current = float(re.search(r"^id_ua = (\S+)", done.stdout, re.M)[1])

    assert figures["id_ua"] == pytest.approx(current, rel=1e-5)
    assert 100 < current < 1000


RESISTOR_DECK = """* resistor current
vd d 0 {vdd}
r1 d 0 1k
.op
.control
run
let i_ua = -i(vd) * 1e6
print i_ua
.endc
.end
"""


@needs_ngspice
def test_resistor_current_equals_the_hand_figure(tmp_path):
    deck = write_deck(tmp_path, "resistor.sp", RESISTOR_DECK)
    figures = run_one(Run(deck, vdd=0.9, expect=("i_ua",)), tmp_path / "runs")
    assert figures["i_ua"] == pytest.approx(0.9 / 1e3 * 1e6, rel=1e-6)


# The post burns a fixed count of loop turns and prints its own CPU time.
BURN = f"{sys.executable} -c \"import time; sum(i * i for i in range(30_000_000)); print(f'burn_s = {{time.process_time()}}')\""


# The bounds are relative to the burn, because a loaded host stretches the
# CPU seconds of ngspice and of the burn alike. The resistor run takes well
# under half the burn, and a post counted twice would reach twice the burn.
@needs_ngspice
def test_cpu_seconds_count_the_post_once(tmp_path):
    deck = write_deck(tmp_path, "resistor.sp", RESISTOR_DECK)
    figures = run_one(Run(deck, post=BURN, expect=("burn_s",)), tmp_path / "runs")
    assert figures["burn_s"] > 1.0
    assert figures["burn_s"] <= figures.cpu_seconds < 1.5 * figures["burn_s"]


# ----------------------------------------------------------------------
# Tests without ngspice
# ----------------------------------------------------------------------

def test_a_test_that_needs_ngspice_fails_without_it(tmp_path):
    target = f"{Path(__file__).resolve()}::test_resistor_current_equals_the_hand_figure"
    environment = dict(os.environ, PATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", target],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "ngspice is not on PATH, and this test needs it" in done.stdout
    assert "skipped" not in done.stdout
