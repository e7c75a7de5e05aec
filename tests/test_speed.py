# ------------------------------------------------------------------------------
# tests/test_speed.py
# Log parsing and agreement of the speed bench
# ------------------------------------------------------------------------------

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("speed", os.path.join(ROOT, "benches", "speed.py"))
speed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(speed)

LINES = {"pout":  "pout                =  1.250000e-02 from=  1.000000e-08 to=  2.000000e-08",
         "vdmax": "vdmax               =  2.400000e+00 at=  1.210000e-08",
         "vdmin": "vdmin               = -2.350000e+00 at=  1.230000e-08",
         "idd":   "idd                 = -1.100000e-02 from=  1.000000e-08 to=  2.000000e-08"}
TIMED = "Total analysis time (seconds) = 12.345"
FIGURES = {"pout": 12.5e-3, "vpp": 4.75, "idd": -11e-3}


def log_text(skip=(), extra=(), **replaced):
    lines = [replaced.get(name, line) for name, line in LINES.items() if name not in skip]
    if "analysis" not in skip:
        lines.append(TIMED)
    return "\n".join(["Circuit: speed.sp", *extra, *lines]) + "\n"


def run(tmp_path, text, status=0, threads=1):
    (tmp_path / "ngspice.log").write_text(text)
    return {"folder": str(tmp_path), "status": status, "threads": threads}


def scaled(**factors):
    return {name: item * factors.get(name, 1.0) for name, item in FIGURES.items()}


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def test_good_log_parses(tmp_path):
    values = speed.read_log(run(tmp_path, log_text()))
    assert values["pout"] == pytest.approx(12.5e-3)
    assert values["idd"] == pytest.approx(-11e-3)
    assert values["vpp"] == pytest.approx(2.4 + 2.35)
    assert values["analysis"] == pytest.approx(12.345)


@pytest.mark.parametrize("name", [*speed.MEASURES, "analysis"])
def test_missing_figure_fails(tmp_path, name):
    with pytest.raises(speed.SpeedError):
        speed.read_log(run(tmp_path, log_text(skip=(name,))))


@pytest.mark.parametrize("line", ["Error: no such vector vd", "  error on line 12 of speed.sp"])
def test_error_line_fails(tmp_path, line):
    with pytest.raises(speed.SpeedError, match="rror"):
        speed.read_log(run(tmp_path, log_text(extra=(line,))))


@pytest.mark.parametrize("status", [1, -9])
def test_exit_status_fails(tmp_path, status):
    with pytest.raises(speed.SpeedError, match="exit"):
        speed.read_log(run(tmp_path, log_text(), status=status))


@pytest.mark.parametrize("threads", [0, 2])
def test_thread_count_fails(tmp_path, threads):
    with pytest.raises(speed.SpeedError, match="threads"):
        speed.read_log(run(tmp_path, log_text(), threads=threads))


def test_missing_log_fails(tmp_path):
    with pytest.raises(speed.SpeedError, match="no ngspice.log"):
        speed.read_log({"folder": str(tmp_path), "status": 0, "threads": 1})


@pytest.mark.parametrize("field", ["pout", "analysis"])
def test_garbled_number_fails(tmp_path, field):
    text = log_text(pout="pout = 1.2.3") if field == "pout" else log_text().replace("12.345", "1.2.3")
    with pytest.raises(speed.SpeedError, match="not a number"):
        speed.read_log(run(tmp_path, text))


@pytest.mark.parametrize("value", ["nan", "inf", "1_000"])
def test_non_finite_measure_fails(tmp_path, value):
    with pytest.raises(speed.SpeedError):
        speed.read_log(run(tmp_path, log_text(vdmax=f"vdmax = {value}")))


def test_aborted_transient_fails(tmp_path):
    text = log_text() + "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"
    with pytest.raises(speed.SpeedError, match="(?i)timestep too small"):
        speed.read_log(run(tmp_path, text))


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_equal_figures_agree():
    assert speed.agreement(FIGURES, FIGURES) == 0.0


@pytest.mark.parametrize("worst", ["pout", "vpp", "idd"])
def test_largest_difference_wins(worst):
    factors = dict.fromkeys(FIGURES, 1.002) | {worst: 1.03}
    assert speed.agreement(FIGURES, scaled(**factors)) == pytest.approx(0.03)


@pytest.mark.parametrize("factors", [{"pout": 0.98, "idd": 1.005}, {"pout": 1.005, "idd": 0.98}])
def test_largest_difference_either_order(factors):
    assert speed.agreement(FIGURES, scaled(**factors)) == pytest.approx(0.02)


def test_idd_sign_flip_disagrees():
    assert speed.agreement(FIGURES, scaled(idd=-1.0)) == pytest.approx(2.0)


def test_zero_reference_fails():
    with pytest.raises(speed.SpeedError, match="zero"):
        speed.agreement(scaled(pout=0.0), FIGURES)


@pytest.mark.parametrize("name", ["pout", "vpp", "idd"])
def test_nan_figure_never_agrees(name):
    with pytest.raises(speed.SpeedError):
        speed.agreement(FIGURES, scaled(**{name: float("nan")}))


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def verdict(monkeypatch, tmp_path, results):
    """Exit code of main over fake runs, without merging or ngspice."""
    monkeypatch.setattr(speed, "BUILD", str(tmp_path))
    monkeypatch.setattr(speed, "merge_extracted", lambda: None)
    monkeypatch.setattr(speed, "prepare", lambda case, repeat: str(tmp_path))
    monkeypatch.setattr(speed, "start", lambda folder, core: {"folder": folder, "core": core, "cpu": 1.0})
    monkeypatch.setattr(speed, "wait_all", lambda runs: None)
    monkeypatch.setattr(speed, "read_log", lambda run: results[run["case"]] | {"analysis": 1.0})
    monkeypatch.setattr(speed, "header", lambda: "header")
    monkeypatch.setattr(speed, "device_count", lambda case: 1)
    (tmp_path / "speed").mkdir()
    return speed.main(["--cases", *results])


@pytest.mark.parametrize("factor, code", [(1.0099, 0), (1.0101, 1), (0.9901, 0), (0.9899, 1)])
def test_merged_limit(monkeypatch, tmp_path, factor, code):
    results = {"extracted": FIGURES, "merged": scaled(vpp=factor)}
    assert verdict(monkeypatch, tmp_path, results) == code


def test_merged_not_run_fails(monkeypatch, tmp_path):
    assert verdict(monkeypatch, tmp_path, {"extracted": FIGURES, "schematic": FIGURES}) == 1
