import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SESSION_LOG = (CASES / "flow" / "timing_session.log").read_text()


def session(setup, hold, violations=0):
    return {"setup_slack": setup, "hold_slack": hold, "slew_violations": violations,
            "capacitance_violations": 0.0, "fanout_violations": 0.0, "antenna_violations": 0.0}


def test_session_read_from_log():
    found = flow.parse_session(SESSION_LOG)
    assert found["setup_slack"] == pytest.approx(99.148666)
    assert found["hold_slack"] == pytest.approx(0.31243)
    assert found["capacitance_violations"] == 2
    assert found["antenna_violations"] == 1


@pytest.mark.parametrize("text", [
    SESSION_LOG.replace("hold_slack = 0.312430\n", ""),
    SESSION_LOG.replace("0.312430", "INF"),
    SESSION_LOG.replace("0.312430", "abc"),
    SESSION_LOG.replace("capacitance_violations = 2", "capacitance_violations = 1.5"),
    SESSION_LOG.replace("slew_violations = 0", "slew_violations = -1"),
    SESSION_LOG + "setup_slack = 1.0\n",
    "",
])
def test_garbled_session_fails(text):
    with pytest.raises(ValueError):
        flow.parse_session(text)


def test_worse_corner_for_setup_and_hold():
    result = flow.figures(0, {"slow": session(5.0, 0.3), "fast": session(9.0, 0.1)})
    assert result == {"violations": 0, "setup_slack_ns": 5.0, "hold_slack_ns": 0.1}
    result = flow.figures(0, {"slow": session(9.0, 0.1), "fast": session(5.0, 0.3)})
    assert result == {"violations": 0, "setup_slack_ns": 5.0, "hold_slack_ns": 0.1}


def test_negative_slack_at_either_corner_is_kept():
    result = flow.figures(0, {"slow": session(-0.2, 0.3), "fast": session(4.0, -0.05)})
    assert result["setup_slack_ns"] == -0.2
    assert result["hold_slack_ns"] == -0.05
    result = flow.figures(0, {"slow": session(4.0, -0.05), "fast": session(-0.2, 0.3)})
    assert result["setup_slack_ns"] == -0.2
    assert result["hold_slack_ns"] == -0.05


def test_violations_add_up():
    result = flow.figures(3, {"slow": session(1.0, 1.0, 2), "fast": session(1.0, 1.0, 4)})
    assert result["violations"] == 9


def test_missing_corner_fails():
    with pytest.raises(KeyError):
        flow.figures(0, {"slow": session(1.0, 1.0)})


@pytest.mark.parametrize("metrics, expected", [({"detailedroute__route__drc_errors": 0}, 0), ({"detailedroute__route__drc_errors": 7}, 7)])
def test_route_drc_errors(metrics, expected):
    assert flow.route_drc_errors(metrics) == expected


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "ERR"}, {"detailedroute__route__drc_errors": -1}])
def test_route_drc_errors_garbled(metrics):
    with pytest.raises(ValueError):
        flow.route_drc_errors(metrics)
