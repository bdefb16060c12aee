import pytest

from jambit.core import ngspice

DIVIDER = "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k"


def test_batches_share_one_circuit(tmp_path):
    with ngspice.Session("divider", "* no models", DIVIDER, tmp_path) as session:
        first = session.send(["op", "let half = v(b)", "print half"], ["half"])
        second = session.send(["alter v1 dc=2", "op", "let half = v(b)", "print half"], ["half"])
        session.close()
    # 3k over 4k of the supply
    assert first.values["half"] == pytest.approx(0.75)
    assert second.values["half"] == pytest.approx(1.5)
    assert "half" in (tmp_path / "ngspice.log").read_text()


def test_a_missing_value_and_a_table_fail(tmp_path):
    with ngspice.Session("divider", "* no models", DIVIDER, tmp_path) as session:
        with pytest.raises(ngspice.SimulationError, match="half: no value printed"):
            session.send(["op", "print nothing"], ["half"])
        with pytest.raises(ngspice.SimulationError, match="sweep: not written"):
            session.send(["op"], vectors={"sweep": ["v(b)"]})


def test_a_bad_circuit_fails_at_once(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        ngspice.Session("broken", "* no models", "x1 a b nothere", tmp_path)


def test_ngspice_leaving_inside_a_batch_fails(tmp_path):
    with ngspice.Session("divider", "* no models", DIVIDER, tmp_path) as session:
        with pytest.raises(ngspice.SimulationError, match="before the end of batch 1"):
            session.send(["quit", "op"])
