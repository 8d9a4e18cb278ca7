import numpy
import pytest

from nemprim.ngspice import Session
from nemprim.spice import SpiceError

DIVIDER = """divider
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 1k
vc c 0 pwl(0 1 10p 1 20p 0)
vf f 0 0.7
s1 b f c 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e13
.end
"""


@pytest.fixture
def session(tmp_path):
    found = Session(tmp_path / "session")
    found.load(DIVIDER)
    return found


def test_analyses_of_one_circuit_follow_its_altered_sources(session):
    session.analysis("tran 0.1n 2n")
    assert session.vector("b")[-1] == pytest.approx(0.5, abs=1e-3)
    session.command("alter @v1[pwl] = [ 0 0.4 2n 0.4 ]")
    session.analysis("tran 0.1n 2n")
    assert session.vector("b")[-1] == pytest.approx(0.2, abs=1e-3)
    assert session.analyses == 2 and session.iterations > 0


def test_a_switch_forces_the_operating_point_and_then_opens(session):
    session.command("alter vf dc = 0.3")
    session.analysis("tran 0.1n 2n")
    time, level = session.vector("time"), session.vector("b")
    assert level[0] == pytest.approx(0.3, abs=0.01)
    assert numpy.interp(1e-9, time, level) == pytest.approx(0.5, abs=1e-3)


def test_a_stop_condition_ends_the_run_early(session):
    session.command("stop when time > 0.5n when b > 0.3")
    session.analysis("tran 0.05n 2n", tolerated=(r"pause requested", r"simulation interrupted"))
    assert 0.5e-9 < session.vector("time")[-1] < 1e-9
    session.command("delete all")
    session.analysis("tran 0.05n 2n")
    assert session.vector("time")[-1] == pytest.approx(2e-9)


def test_a_device_parameter_reads_back(session):
    assert session.value("@r1[resistance]") == pytest.approx(1000.0)


def test_a_missing_vector_fails(session):
    session.analysis("tran 0.1n 2n")
    with pytest.raises(SpiceError, match="no real vector"):
        session.vector("nowhere")


def test_a_failing_command_fails(session):
    with pytest.raises(SpiceError):
        session.command("alter r9 = 5")


def test_an_interrupted_run_fails_unless_it_is_expected(session):
    session.command("stop when time > 0.5n")
    with pytest.raises(SpiceError, match="interrupted"):
        session.analysis("tran 0.05n 2n")


def test_an_initial_condition_on_a_missing_node_fails_the_load(tmp_path):
    lost = Session(tmp_path / "lost")
    with pytest.raises(SpiceError, match="non-existent node"):
        lost.load(DIVIDER.replace(".end", ".ic v(nowhere)=0.5\n.end"))


def test_every_command_is_logged(session):
    session.analysis("tran 0.1n 2n")
    log = (session.folder / "session.log").read_text()
    assert "> tran 0.1n 2n" in log and "> source" in log
