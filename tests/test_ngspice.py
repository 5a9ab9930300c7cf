# ============================================================================
# test_ngspice.py      interactive ngspice session
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from pwcdc.ngspice import Session, SimulationError

CASES = Path(__file__).parent / "cases"


def test_rc_step_has_known_time_constant(tmp_path):
    with Session(CASES / "rc.sp", tmp_path) as session:
        first = session.tran({"level": 1}, "10p", "5n", ["v(out)"], "first")
        second = session.tran({"level": 2}, "10p", "5n", ["v(out)"], "second")
    # a 1 ns ramp into 1 ns RC: 1 - (e - 1) exp(-2) one ramp time after its end
    after = np.interp(2e-9, first["time"], first["v(out)"])
    assert after == pytest.approx(1 - (np.e - 1) * np.exp(-2), rel=0.01)
    assert second["v(out)"][-1] == pytest.approx(2 * first["v(out)"][-1], rel=1e-3)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        with Session(tmp_path / "absent.sp", tmp_path) as session:
            session.tran({}, "10p", "1n", ["v(out)"], "none")


def test_bad_command_fails(tmp_path):
    with Session(CASES / "rc.sp", tmp_path) as session:
        with pytest.raises(SimulationError):
            session.tran({}, "10p", "1n", ["v(nowhere)"], "bad")
