import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "flow_figures.py"
FIXTURES = ROOT / "tests" / "fixtures" / "flow"
DESIGN = Path("sky130hd") / "test_control" / "base"
LOGS = {"5_2_route.log", "6_report.json"}


def make_work(tmp_path):
    for source in FIXTURES.iterdir():
        if source.name == "README":
            continue
        folder = tmp_path / ("logs" if source.name in LOGS else "reports") / DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, folder / source.name)
    return tmp_path


def report(work, name):
    folder = "logs" if name in LOGS else "reports"
    return work / folder / DESIGN / name


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def slack_report(heading, kind, path_slacks, worst):
    lines = [heading]
    lines += [f"                          {value:.2f}   slack (MET)" for value in path_slacks]
    lines.append(f"worst slack {kind} {worst}")
    return "\n".join(lines) + "\n"


def test_known_answer(tmp_path):
    result = run(make_work(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result) == {
        "drc_violations": 0,
        "setup_slack_ns": 11.988,
        "hold_slack_ns": 0.186,
        "die_area_um2": 3600,
        "core_area_um2": 2409.81,
        "cell_area_um2": 730.701,
    }


@pytest.mark.parametrize("path_slacks", [[0.40, -0.25], [-0.25, 0.40]])
def test_worst_path_slack_in_either_order(tmp_path, path_slacks):
    work = make_work(tmp_path)
    report(work, "sta_hold_fast.rpt").write_text(slack_report("hold at fast", "min", path_slacks, 0.1))
    assert figures(run(work))["hold_slack_ns"] == -0.25


@pytest.mark.parametrize("log_count, listed, expected", [(0, 2, 2), (3, 0, 3)])
def test_violations_take_the_larger_count(tmp_path, log_count, listed, expected):
    work = make_work(tmp_path)
    log = report(work, "5_2_route.log")
    log.write_text(log.read_text() + f"[INFO DRT-0199]   Number of violations = {log_count}.\n")
    report(work, "5_route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\n" * listed)
    assert figures(run(work))["drc_violations"] == expected


def test_last_router_iteration_counts(tmp_path):
    work = make_work(tmp_path)
    log = report(work, "5_2_route.log")
    log.write_text(log.read_text() + "[INFO DRT-0199]   Number of violations = 4.\n")
    assert figures(run(work))["drc_violations"] == 4


def garble_json(work):
    report(work, "6_report.json").write_text('{"finish__design__die__area": ')


def drop_area(work):
    path = report(work, "6_report.json")
    metrics = json.loads(path.read_text())
    del metrics["finish__design__core__area"]
    path.write_text(json.dumps(metrics))


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda work: report(work, "5_2_route.log").unlink(), "cannot read"),
        (lambda work: report(work, "5_route_drc.rpt").unlink(), "cannot read"),
        (lambda work: report(work, "5_2_route.log").write_text("[INFO DRT-0195] Start detailed routing.\n"),
         "no count of violations"),
        (lambda work: report(work, "sta_setup_slow.rpt").unlink(), "cannot read"),
        (lambda work: report(work, "sta_hold_fast.rpt").write_text(
            slack_report("hold at slow", "min", [0.3], 0.3)), "does not begin"),
        (lambda work: report(work, "sta_hold_fast.rpt").write_text(
            slack_report("hold at fast", "min", [0.3], "INF")), "not finite"),
        (lambda work: report(work, "sta_hold_fast.rpt").write_text(
            slack_report("hold at fast", "min", [0.3], "0.3x")), "could not convert"),
        (lambda work: report(work, "sta_hold_fast.rpt").write_text(
            "hold at fast\nNo paths found.\nworst slack min 0.3\n"), "no timed path"),
        (lambda work: report(work, "sta_setup_slow.rpt").write_text(
            slack_report("setup at slow", "max", [2.0], 2.0) + "worst slack max 2.0\n"), "one 'worst slack max'"),
        (lambda work: report(work, "sta_setup_slow.rpt").write_text(
            "setup at slow\nWarning: There are 2 unconstrained endpoints.\n" +
            slack_report("", "max", [2.0], 2.0)), "warning"),
        (garble_json, "not valid JSON"),
        (drop_area, "finish__design__core__area"),
    ],
)
def test_bad_reports_fail(tmp_path, damage, message):
    work = make_work(tmp_path)
    damage(work)
    result = run(work)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
